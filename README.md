# lustick

lustick draws dynamic current-mode logic cells for IHP SG13G2. Each cell is an Hdl21 netlist plus a stick diagram.
The stick compiler takes every dimension from rule values parsed out of the kit's own KLayout DRC deck, places the
device columns as tightly as those rules allow, routes each net on the track that the stick diagram gives it, and
writes GDS and LEF. The circuits are the DyCML and H-DyCML gates of "Hybrid Dynamic Current Mode Logic (H-DyCML)
with complementary pass-transistor logic".

## 1. Set-up

Two commands build and check everything, run from the repository root.

| command | does |
| --- | --- |
| `make` | builds every view of every cell: schematic SPICE, GDS, LEF, the site LEF and the committed copies in `lef/` |
| `make test` | runs the unit tests, then `signoff run signoff/lustick.toml` |

`make` expects the two Python environments that `.ci/run` creates: `.venv` (from `requirements.txt`) and
`.venv-hdl21` (from `requirements-hdl21.txt`, Hdl21 and ihp-hdl21 7.0.0, kept apart because Hdl21 pins its own
dependencies). The `klayout` module comes from PyPI into `.venv`. The kit is read from `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`). `.ci/run` installs both environments on a clean clone and calls `make test`.

## 2. Sign-off

The project needs the `signoff` command, which judges what lustick builds: DRC and LVS in the kit's decks,
extraction, LEF, abutment, originality, and later the models and the specification rows. The last line of its
output decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending
list, `signoff/pending`, which holds every row, cell and fault of the specification not built yet, each with its
reason. No release is cut while that list holds a row. `signoff/lustick.limits.toml` is the locked specification
and is never edited here.

## 3. Cells

The cells built so far are listed below.

| cell | what | state |
| --- | --- | --- |
| `lustick_tap` | n+ tie of the NWell to VDD, p+ tie of the substrate to VSS, 0.96 x 3.36 um | drawn, clean in DRC and LVS |
| `lustick_dycml_buf_1` | DyCML buffer with completion output `CLKO`, first sizes from a hand estimate | drawn, clean in DRC and LVS, not yet simulated |

Every row cell is 3.36 um high on the 0.48 um `lustick_site`, with Metal1 rails centred on its top and bottom edges
and NWell and pSD edges at the same height in every logic cell. Near each side an edge band of 0.11 um holds only
the rails, NWell and pSD, so that any two cells abut alike.

## 4. Stick diagrams

A stick file (`cells/NAME/NAME.stk`) names the cell, then lists the P row and the N row left to right by the Hdl21
instance names, one word per gate finger. The example below is an inverter.

```
cell inv
p   mp
n   mn
track Y metal2 5
```

Neighbouring devices in a row share diffusion, `|` breaks the diffusion and `.` leaves a gate position empty. Devices
in the same position of both rows sit in one column, and their gates are joined when they carry the same net.
`track NET metal1|metal2 K` puts a net on the horizontal track at y = K x 0.42 um. Each terminal reaches its track
on Metal1 where that crosses no other net, else on Metal2. A file that names a device the netlist lacks, omits one,
or joins two nets is refused with its file, line and name. A net with terminals in several columns and no track is
drawn open and reported, so that LVS shows it. The compiler records, for every placed column, the rule that set
its distance from an earlier one (`build/gaps/NAME.txt`).

## 5. Repository

| path | holds |
| --- | --- |
| `lustick/rules.py`, `rules/sg13g2.json` | the rule table, generated from the kit's DRC deck with each rule's source line |
| `lustick/stick.py`, `lustick/compile.py` | stick reader and compiler |
| `lustick/layout.py`, `lustick/lef.py` | GDS writer (`klayout.db`, with `gdstk` as fallback) and LEF writer |
| `lustick/netlist.py` | runs a cell's Hdl21 source in `.venv-hdl21` and writes its LVS schematic |
| `cells/NAME/` | Hdl21 source and stick diagram of each cell |
| `lef/` | committed LEF of every cell and of the site, held to the fresh build by signoff's rebuilt check |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` inputs written here, `tests/faults/` patches that plant a deliberate bug in a copy |
| `doc/design_review.rst` | the faults found in the plan and how each is covered |
