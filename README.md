# ignis-carry

ignis-carry is a library of arithmetic standard cells for IHP SG13G2, built to be hardened against single-event transients. The ig\_ cells sit in the kit's 3.78 um rows on the 0.48 um CoreSite, carry their rails and pins on Metal1 and tie their wells under the rails as the sg13g2_stdcell cells do. signoff's abutment check places them beside three kit cells, and the Kit facts section of the cell specification lists the kit cells whose row shapes differ. `make row-facts` measures those row shapes on every layout against the kit facts. Each cell has wider devices than its kit counterpart and straight gates, and it comes with LEF, Liberty and Verilog views that are rebuilt from its schematic and the kit. The upset bench measures the critical charge of every node against the kit's sg13g2_xor2_1 (doc/reports/upset.md). The library is proved in a routed 12x12 signed multiply-accumulate block.

## Cells

| Cell | Function | Width (committed LEF) | Width target | Critical charge against sg13g2_xor2_1, typ / slow | State |
| --- | --- | --- | --- | --- | --- |
| ig_xor2_1 | X = A ^ B | 13 sites | 13 sites | 1.74 / 1.70 times | drawn at its chosen size, characterised, routed in the block |
| ig_maj3_1 | X = maj(A, B, C) | 14 sites | 15 sites | 1.92 / 1.84 times | drawn at its chosen size, characterised, routed in the block |
| ig_fa_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 42 sites | 28 sites | 1.96 / 2.15 times | drawn at its chosen size, characterised, routed in the block |
| ig_cmp42_1 | 4:2 compressor | not drawn | 54 sites | 1.72 / 1.82 times, predicted at its chosen size | schematic at the study's base size |

The width target of a cell is its gate columns times 0.55 um plus 0.48 um, rounded up to whole sites (doc/spec.rst, Layout). The measured critical charges come from the signoff run that doc/reports/upset.md names, and the predicted ones from the sizing study on the schematics (doc/reports/sizing_study.md). The target is 1.5 times. signoff/pending lists every figure that is not met yet.

The first-release cells of the plan are not drawn yet. signoff/pending lists each of them.

## Quick start

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 or newer as `python3`, and these tools on the PATH: `signoff`, ngspice (with its shared library, libngspice.so.0, which the upset bench drives), KLayout, Magic, Netgen, Yosys, OpenROAD, Icarus Verilog and GNU make. Then two commands do everything:

    make          # builds every view under build/, the kit anchor, and routes the block
    make test     # builds what is missing, runs pytest, runs signoff whole and prints signoff/pending

The first run of either makes the Python environment in .venv from pyproject.toml (`make venv` does only that), and it is made again after pyproject.toml changes. To use a Python environment of your own instead, give it as `make PYTHON=/path/to/python`. Before anything else, make writes the drawn cell list to build/cells.mk (`make cells` prints it), and it stops with an error when that list is empty or the Python cannot read it.

`signoff` is the project's sign-off command, and the project needs it. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. `make test` also writes build/ci_budget.md with the time of each stage.

A test case that is known to fail is kept as an expected failure with its reason, and pytest lists each one at the end of its run. Such a miss does not fail `make test`, and a case that starts to pass does, so that the mark is removed.

## Using the views

The build writes everything under build/. The committed copies in lef/, lib/ and verilog/ are what a user of the library takes. In an ORFS design on the ihp-sg13g2 platform, each view goes to the flow through the variable in the last column.

| View | Built to | Committed copy | ORFS variable |
| --- | --- | --- | --- |
| Layout | build/gds/CELL.gds | none (build it with `make layout`) | ADDITIONAL_GDS |
| LEF abstract | build/views/lef/CELL.lef | lef/CELL.lef | ADDITIONAL_LEFS |
| Liberty, one file a corner | build/views/lib/ignis_carry_CORNER.lib | lib/ | ADDITIONAL_TYP_LIBS for typ_1p20V_25C; ADDITIONAL_SLOW_LIBS for slow_1p08V_125C once CORNERS is set |
| Verilog model with specify | build/views/verilog/CELL.v | verilog/ | none: for the user's own gate-level simulation, beside the kit's models |
| Schematic for LVS (CDL) | none, written by hand | cells/CELL/CELL.cdl | CDL_FILE, after the platform's sg13g2_stdcell.cdl |

The platform builds its Liberty list from ADDITIONAL_TYP_LIBS (and the slow and fast lists) and ignores ADDITIONAL_LIBS. The flow's CDL netlist step (write_cdl -masters, which writes 6_final.cdl) needs a master for every cell in the design. With CDL_FILE left at the platform's default it stops with `ODB-0287 Master ig_xor2_1 was not in the masters CDL files`. The block sets CDL_FILE to the platform's sg13g2_stdcell.cdl followed by each drawn cell's cells/CELL/CELL.cdl (block/mac/config.mk), and `make mac` runs that step, so a missing master fails the block's build. The flow's KLayout LVS target that reads 6_final.cdl does not run as installed here, so signoff's routed check does the block's LVS.

Tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (block/mac/make_tracks.tcl, through MAKE_TRACKS) are a recommendation, not a need: every pin offers its access points on that grid, so pin access finds them at once. The platform's own tracks route the block too (doc/spec.rst, Layout, names the run).

The Liberty files are characterised at typ_1p20V_25C and slow_1p08V_125C on the netlist that `signoff extract` writes from the layout, with wire resistance (`parasitics = "rc"`). They use a straight input ramp, 10/90 slew thresholds and 50/50 delay thresholds. Note that the kit's own Liberty uses 20/80 slew thresholds, so compare slews with kit cells only through the same characteriser.

After a change to a cell, run `make views-commit` to copy the built views over the committed ones. signoff's rebuilt check fails while a committed view differs from the one just built.

After a change to the characteriser, `python -m ignis_carry.characterise.compare lib/ignis_carry_CORNER.lib build/views/lib/ignis_carry_CORNER.lib` lists every Liberty figure that moved by more than 1% (or 0.5 ps for a delay or slew). `python -m ignis_carry.characterise.profile CELL ARC --corner CORNER` runs one arc as the characteriser does and gives the fastest and slowest points' windows, time points and the share after every output has settled (doc/reports/char_profile.md is one such run).

## Make targets

| Target | Does |
| --- | --- |
| `make layout` | draws each cell (build/gds) |
| `make row-facts` | measures the rails, wells, implants and tap contacts of each layout against the kit facts of doc/spec.rst, and fails when one differs |
| `make lef` | LEF abstracts from the finished layouts |
| `make extract` | extracted netlists by `signoff extract` |
| `make lib` | Liberty of every corner, with each cell's transients and core-seconds in build/views/lib/ignis_carry_CORNER.json |
| `make verilog` | Verilog models with specify delays |
| `make mac` | block RTL, its Icarus run, place and route, and the gate-level run |
| `make spec` | kit facts and the characterisation grid into doc/spec.rst |
| `make lclayout` | the lclayout attempt on each cell, and doc/reports/layout_routes.md |
| `make kit-anchor` | the kit's sg13g2_xor2_1 written from the kit's GDS and extracted into build/kit, the upset bench's reference |
| `make upset-report` | doc/reports/upset.md from the upset benches' last run under build/upset, with the decision times of `make upset-window` |
| `make upset-window` | the upset bench on ig_cmp42_1's schematic at the sizing study's chosen size, at both corners, for the bench's window (build/upset/schematic) |
| `make study` | the sizing study of the central cells on their schematics, doc/reports/sizing_study.md and the plot build/study/qcrit_area.png (100 minutes on 8 cores in the run that the report names, not part of `make test`) |
| `make views-commit` | copies build/views over lef/, lib/ and verilog/ |
| `make pytest` | the unit tests alone |

## Repository

| Folder | Holds |
| --- | --- |
| cells/CELL/ | the hand-written schematic (CDL) and the cell description (TOML) |
| tech/ | the lclayout technology file |
| ignis_carry/ | kit facts, layout, LEF writer, characteriser, upset bench, sizing study, Liberty and Verilog writers, block generator |
| block/mac/ | the block's flow configuration, constraints, generated RTL and testbench |
| lef/, lib/, verilog/ | committed views |
| doc/ | specification, design review, reports |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests, the test cases that they read (tests/cases) and the planted bench faults (tests/faults) |

## Python packages

The project imports klayout, numpy, matplotlib (the sizing study's plot) and lclayout, pinned in pyproject.toml, and pytest for its tests. All of them are served by PyPI.
