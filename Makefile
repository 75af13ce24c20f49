# ==============================================================================
# Makefile : every view of every lustick cell
# ==============================================================================

PYTHON       ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
export LUSTICK_HDL21_PYTHON := $(abspath $(HDL21_PYTHON))

CELLS   := $(sort $(notdir $(wildcard cells/*)))
SOURCES := $(wildcard lustick/*.py)

# ------------------------------------------------------------------------------
# set-up checks, before any recipe runs
# ------------------------------------------------------------------------------
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT

ifeq ($(filter clean,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PYTHON)),)
$(error $(PYTHON) is missing; create it with: python3 -m venv .venv && .venv/bin/pip install -r requirements.txt)
endif
ifeq ($(wildcard $(HDL21_PYTHON)),)
$(error $(HDL21_PYTHON) is missing; create it with: python3 -m venv .venv-hdl21 && .venv-hdl21/bin/pip install -r requirements-hdl21.txt)
endif
endif

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS      := $(CELLS:%=build/gds/%.gds)
LEFS     := $(CELLS:%=build/lef/%.lef) build/lef/lustick_site.lef
KIT_CELLS := sg13g2_inv_1
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
LOADS    := $(foreach cell,$(CELLS),$(if $(shell grep -l '^MAX_CAPACITANCE_FF' cells/$(cell)/$(cell).py),build/loads/$(cell).sp))

.PHONY: all netlist gds lef loads views models sta rules check-rules test unit signoff extract extracted-test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds lef loads views

# ------------------------------------------------------------------------------
# schematic, from the Hdl21 source
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: cells/$$*/$$*.py lustick/netlist.py
	$(PYTHON) -m lustick.netlist $< -o $@

# ------------------------------------------------------------------------------
# layout and abstract, from the stick diagram
# ------------------------------------------------------------------------------
gds: $(GDS)
lef: $(LEFS)

build/gds/%.gds build/lef/%.lef build/gaps/%.txt build/access/%.txt &: cells/$$*/$$*.stk build/netlist/%.spice build/rules.ok $(SOURCES)
	@mkdir -p build/gds build/lef build/gaps build/access
	$(PYTHON) -m lustick.compile $< build/netlist/$*.spice --rules rules/sg13g2.json \
	    --gds build/gds/$*.gds --lef build/lef/$*.lef --gaps build/gaps/$*.txt --access build/access/$*.txt

build/lef/lustick_site.lef: lustick/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m lustick.lef site -o $@

# ------------------------------------------------------------------------------
# output load limits, read by the benches
# ------------------------------------------------------------------------------
loads: $(LOADS)

build/loads/%.sp: cells/$$*/$$*.py lustick/loads.py
	@mkdir -p build/loads
	$(PYTHON) -m lustick.loads $< -o $@

# committed copies, held to the fresh build by signoff's rebuilt check
views: $(LEFS)
	@mkdir -p lef
	cp $(LEFS) lef/

# ------------------------------------------------------------------------------
# characterisation, Liberty and Verilog, from the extracted cells
# ------------------------------------------------------------------------------
CHARACTERISED := lustick_dycml_buf_1
CORNERS       := $(shell $(PYTHON) -m lustick.charlib corners 2>/dev/null)
TYPICAL       := $(firstword $(CORNERS))
RECORDS       := $(foreach cell,$(CHARACTERISED),$(CORNERS:%=build/charlib/$(cell)/%.json))
LIBS          := $(CORNERS:%=build/lib/lustick_%.lib)
MODELS        := $(CHARACTERISED:%=build/verilog/%.v)
CHARLIB       := $(wildcard lustick/charlib/*.py)

$(RECORDS) &: $(EXTRACTED) $(LOADS) benches/buf_pins.sp $(CHARLIB) signoff/lustick.limits.toml
	$(PYTHON) -m lustick.charlib characterise $(CHARACTERISED) -o build/charlib

$(LIBS) &: $(RECORDS) build/lef/lustick_tap.lef
	$(PYTHON) -m lustick.charlib liberty $(RECORDS) -o build/lib

$(MODELS) &: build/lib/lustick_$(TYPICAL).lib
	$(PYTHON) -m lustick.charlib verilog $< -o build/verilog

# characterises, then refreshes the committed copies
models: $(LIBS) $(MODELS)
	@mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# two buffers in a chain, timed by OpenSTA at every corner; the pulse-width lines are printed
sta: $(LIBS)
	@mkdir -p build/sta
	LIB_DIR=build/lib sta -no_init -exit sta/chain2/report.tcl > build/sta/chain2.txt
	@awk '/^===/ { print } /^Pin:/ { on = 1 } on && /^Pin:|pulse width|slack/ { print } /slack/ { on = 0 }' build/sta/chain2.txt

# ------------------------------------------------------------------------------
# rule table, from the kit's DRC deck
# ------------------------------------------------------------------------------
rules:
	$(PYTHON) -m lustick.rules write -o rules/sg13g2.json

# every compile waits for the table to match the deck
check-rules: build/rules.ok

# The stamp holds the deck folder it was checked against. A stamp from another
# PDK_ROOT, or a kit with no deck files, sends the check round again.
DECK       := $(abspath $(PDK_ROOT))/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks
DECK_FILES := $(shell find $(DECK) -type f \( -name '*.drc' -o -name sg13g2_tech_default.json \) 2>/dev/null)

ifeq ($(DECK_FILES),)
RULES_AGAIN := FORCE
else ifneq ($(shell cat build/rules.ok 2>/dev/null),$(DECK))
RULES_AGAIN := FORCE
endif

build/rules.ok: rules/sg13g2.json lustick/rules.py $(DECK_FILES) $(RULES_AGAIN)
	@mkdir -p build
	$(PYTHON) -m lustick.rules check rules/sg13g2.json
	@echo '$(DECK)' > $@

.PHONY: FORCE
FORCE:

# ------------------------------------------------------------------------------
# tests, then sign-off
# ------------------------------------------------------------------------------
# The tests of tests/extracted run the project's own ngspice decks on the
# extracted cells and read the sign-off's figures, so they follow it.
test: unit signoff extracted-test sta

unit: gds lef loads
	$(PYTHON) -m pytest -q tests --ignore=tests/extracted

signoff: gds lef loads $(LIBS) $(MODELS)
	signoff run signoff/lustick.toml

extracted-test: extract
	$(PYTHON) -m pytest -q tests/extracted

# ------------------------------------------------------------------------------
# extracted netlists, for the project's own ngspice runs
# ------------------------------------------------------------------------------
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(NETLISTS) signoff/lustick.toml
	signoff extract signoff/lustick.toml $(CELLS) $(KIT_CELLS)

clean:
	rm -rf build
