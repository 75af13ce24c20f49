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

.PHONY: all netlist gds lef loads views models sta platform block erc agreement rules check-rules test unit signoff extract extracted-test clean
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
PHYSICAL      := lustick_tap lustick_fill_1 lustick_fill_2 lustick_fill_4
CORNERS       := $(shell $(PYTHON) -m lustick.charlib corners 2>/dev/null)
TYPICAL       := $(firstword $(CORNERS))
RECORDS       := $(foreach cell,$(CHARACTERISED),$(CORNERS:%=build/charlib/$(cell)/%.json))
LIBS          := $(CORNERS:%=build/lib/lustick_%.lib)
MODELS        := $(CHARACTERISED:%=build/verilog/%.v)
CHARLIB       := $(wildcard lustick/charlib/*.py)

$(RECORDS) &: $(EXTRACTED) $(LOADS) benches/buf_pins.sp $(CHARLIB) signoff/lustick.limits.toml
	$(PYTHON) -m lustick.charlib characterise $(CHARACTERISED) -o build/charlib

$(LIBS) &: $(RECORDS) $(PHYSICAL:%=build/lef/%.lef)
	$(PYTHON) -m lustick.charlib liberty $(RECORDS) -o build/lib

$(MODELS) &: build/lib/lustick_$(TYPICAL).lib
	$(PYTHON) -m lustick.charlib verilog $< -o build/verilog

# characterises, then refreshes the committed copies
models: $(LIBS) $(MODELS)
	@mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# ------------------------------------------------------------------------------
# platform and routed block
# ------------------------------------------------------------------------------
KIT_TECH_LEF  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
FLOW_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM      := build/platform/platform.ok
BLOCK_DIR     := build/block/chain
BLOCK_VIEWS   := $(addprefix $(BLOCK_DIR)/chain,.odb .def .v .spef .gds)

# DRT leaves Metal2 and Metal3 islands under AREA 0.144 between two stacked
# short vias, so the platform's copy of the tech LEF keeps only the long (_s)
# single-cut vias as DEFAULT; the rules themselves are the kit's.
$(PLATFORM): $(KIT_TECH_LEF) $(LEFS) $(LIBS) $(wildcard blocks/platform/*.tcl)
	@test -d "$(FLOW_PLATFORM)" || { echo "make: no $(FLOW_PLATFORM); set FLOW_HOME to OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	rm -rf build/platform
	@mkdir -p build/platform/lef build/platform/lib
	sed -E 's/^(Via +Via[1-4]_(XX|XY|YX|YY)) DEFAULT/\1/' $(KIT_TECH_LEF) > build/platform/lef/sg13g2_tech.lef
	cp $(LEFS) build/platform/lef/
	cp $(LIBS) build/platform/lib/
	cp blocks/platform/*.tcl build/platform/
	cp $(FLOW_PLATFORM)/rcx_patterns.rules $(FLOW_PLATFORM)/sg13g2.map build/platform/
	@touch $@

platform: $(PLATFORM)

$(BLOCK_VIEWS) &: blocks/chain/chain.v blocks/chain/chain.sdc blocks/chain/config.tcl blocks/flow.tcl blocks/merge.py $(PLATFORM) $(GDS)
	rm -rf $(BLOCK_DIR)
	@mkdir -p $(BLOCK_DIR)
	BLOCK=chain BLOCK_DIR=blocks/chain PLATFORM_DIR=build/platform OUT_DIR=$(BLOCK_DIR) CORNER=$(TYPICAL) \
	    openroad -no_init -exit blocks/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 || { tail -20 $(BLOCK_DIR)/flow.log; exit 1; }
	@grep '^flow:' $(BLOCK_DIR)/flow.log
	$(PYTHON) blocks/merge.py $(BLOCK_DIR)/chain.def --top chain --map build/platform/sg13g2.map \
	    --lef build/platform/lef/sg13g2_tech.lef $(LEFS:build/lef/%=build/platform/lef/%) \
	    --gds $(GDS) -o $(BLOCK_DIR)/chain.gds

block: $(BLOCK_VIEWS)

# ------------------------------------------------------------------------------
# the block's level check, OpenSTA period and the bench's agreement with it
# ------------------------------------------------------------------------------
BLOCK_NETLIST := $(BLOCK_DIR)/chain.spice
PERIODS       := $(BLOCK_DIR)/period.json

$(BLOCK_NETLIST): $(BLOCK_DIR)/chain.spef $(BLOCK_DIR)/chain.v build/netlist/lustick_dycml_buf_1.spice lustick/spef.py
	$(PYTHON) -m lustick.spef $(BLOCK_DIR)/chain.spef $(BLOCK_DIR)/chain.v --top chain \
	    --cells build/netlist/lustick_dycml_buf_1.spice --ports "CLK A A_N Y Y_N CLKO VDD VSS" -o $@

$(PERIODS): $(BLOCK_DIR)/chain.v $(BLOCK_DIR)/chain.spef blocks/chain/chain.sdc $(LIBS) lustick/period.py
	$(PYTHON) -m lustick.period $(BLOCK_DIR)/chain.v --spef $(BLOCK_DIR)/chain.spef --sdc blocks/chain/chain.sdc \
	    --top chain --work $(BLOCK_DIR)/sta $(foreach corner,$(CORNERS),--lib $(corner)=build/lib/lustick_$(corner).lib) \
	    -o $@ > $(BLOCK_DIR)/period.txt

erc: $(BLOCK_VIEWS)
	$(PYTHON) -m lustick.erc blocks/chain/chain.v
	$(PYTHON) -m lustick.erc $(BLOCK_DIR)/chain.v

# each corner's least period of OpenSTA's pulse-width checks
sta: $(PERIODS)
	@cat $(BLOCK_DIR)/period.txt

# the bench right at each STA period and its own least period within 10% of it
agreement: $(PERIODS) $(BLOCK_NETLIST) $(EXTRACTED) benches/chain.sp lustick/chain.py lustick/measure.py
	$(PYTHON) -m lustick.chain agree --work $(BLOCK_DIR)/bench -o $(BLOCK_DIR)/agreement.txt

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
test: unit erc signoff extracted-test sta agreement

unit: gds lef loads
	$(PYTHON) -m pytest -q tests --ignore=tests/extracted

signoff: gds lef loads $(LIBS) $(MODELS) $(BLOCK_VIEWS) $(BLOCK_NETLIST) $(PERIODS)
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
