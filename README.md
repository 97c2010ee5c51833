# rugged-swing

rugged-swing is a SKY130 standard-cell library for sensor front ends that run from an energy harvester's rail of 0.4 V to 0.5 V. Its cells are placed in sky130_fd_sc_hd rows beside the kit's own cells and are characterised at the supply where they are used. Release 0.1 holds rulv_inv_1, rulv_buf_2, rulv_stinv_1 and rulv_clkbuf_8, with Liberty at three harvester corners. rulv_stinv_1 is a Schmitt-trigger inverter of double height, whose devices were chosen by the study in doc/schmitt_devices.rst. doc/schmitt_model.rst sets the paper's weak-inversion model of its core beside the extracted cell from 0.1 V to 0.6 V and says where the model holds. rulv_clkbuf_8 is the block's clock buffer, also of double height, whose fingers were chosen by the study in doc/clkbuf_devices.rst so that its delay skew and transition ratio hold at every corner. Release 0.2 adds, so far, rulv_inv_4 and rulv_buf_8, the first drives past 2, and rulv_invhvt_1, an inverter of nfet_01v8 and pfet_01v8_hvt against which the study holds every leakage figure (doc/drives.rst, which also gives the input-stage study of rulv_buf_8 and the three cells' figures beside rulv_inv_1 and the kit's inv_1). doc/template.rst describes the cell template, the implants at the rails and the antenna areas of the LEF views. The wake-up counter in block/wakeup (doc/block.rst) is the block that places the cells beside the kit's flip-flops at the harvester supply. It is placed and routed through OpenROAD-flow-scripts and signed off at the three harvester corners, and the library's sign-off proves every cell in its routed layout.

| corner | process | VDD | temperature | Liberty | kit cells' Liberty |
| --- | --- | --- | --- | --- | --- |
| harvester-typ | tt | 0.50 V | 25 C | `lib/rulv__tt_025C_0v50.lib` | `lib/hd_harvester__tt_025C_0v50.lib` |
| harvester-slow | ss | 0.40 V | 25 C | `lib/rulv__ss_025C_0v40.lib` | `lib/hd_harvester__ss_025C_0v40.lib` |
| harvester-fast | ff | 0.55 V | 100 C | `lib/rulv__ff_100C_0v55.lib` | `lib/hd_harvester__ff_100C_0v55.lib` |

The corners span 25 C to 100 C, and nothing below 25 C is characterised or signed off. Below 25 C a cell is slower than at harvester-slow, because cold slows a gate in weak inversion. At ss, 0.4 V and 0 C the kit's dfrtp_1 takes longer from clock to Q than the block's period of 5 ms, so the wake-up counter fails at 200 Hz there.

The kit's sky130_fd_sc_hd has no Liberty below 1.28 V, so the kit cells that the wake-up block may use, its flip-flops among them, are characterised at the same corners into the `hd_harvester` files (doc/kit_cells.rst).

Every Liberty file is written in the kit's units (1 ns, 1 pF, 1 nW, 1 mA), because OpenROAD reads the platform's wire capacitance in the units of the first Liberty file it loads. At each corner every input of both libraries carries the same `max_transition`, the slowest FO4 output transition of the listed kit cells, and each output's `max_capacitance` is the load at which it reaches that transition, the least over the three corners. An output within its limits therefore never breaks an input's limit (`python -m rugged_swing.limits lib/*.lib` checks this).

## Building and testing

You need two commands:

```
make all
make test
```

`make all` builds the venv, draws the cells, writes the LEF views, extracts the layouts, surveys the kit's drivers, characterises the rulv cells and the listed kit cells into Liberty, writes the Verilog models from the typical Liberty and runs the unit-current bench, places and routes the wake-up counter block, writes the Schmitt model report and the drives' figures (doc/drive_figures_table.rst), and then runs sign-off. `make test` builds the same views and the routed block, runs the unit tests with pytest and then the same sign-off. `.ci/run` installs what these need, runs the steps one stage at a time, writes the drives' figures and the Schmitt model report again and fails if their tables differ from the committed ones, and calls `make test`.

You can also run single steps:

| target | what it does |
| --- | --- |
| venv | creates `.venv` and installs the pinned Python packages |
| cells | draws every cell into build/gds |
| lef | writes LEF abstracts from the GDS into build/lef |
| extract | extracts netlists from the GDS into build/extracted (`signoff extract`) |
| kit-extract | extracts the kit's layouts of the cells in `signoff/hd_harvester.cells.toml` into build/extracted |
| survey | runs the kit driver survey into build/survey (see doc/characterisation.rst) |
| char | characterises the extracted cells at the three corners into build/char |
| lib | writes the Liberty files from build/char into build/lib |
| kit-char | characterises the kit cells of `signoff/hd_harvester.cells.toml` at the three corners into build/kit_char |
| kit-lib | writes the kit cells' Liberty files from build/kit_char into build/lib |
| verilog | writes the Verilog models, with delays from the typical Liberty, into build/verilog |
| views | LEF, Liberty and Verilog |
| block-synth | synthesises the wake-up counter through OpenROAD-flow-scripts into build/block/wakeup, from the committed Liberty and LEF views, and checks the netlist's cells (doc/block.rst) |
| block | places and routes the synthesised block to `6_final.odb` and `6_final.gds` with the drawn rulv layouts, and checks the final netlist's cells |
| pytest | the unit tests alone |
| signoff | `signoff run` on `signoff/rulv.toml`, `signoff/hd_harvester.toml` and `signoff/wakeup.toml`, in that order, with each run's time |
| units | runs the unit-current bench with ngspice into build/units |
| model | extracts the Schmitt model's device parameters into build/model, sets the model beside the extracted rulv_stinv_1 from 0.1 V to 0.6 V, rewrites doc/schmitt_model_table.rst and plots each figure under build/model/plots (doc/schmitt_model.rst) |
| study-devices | runs the Schmitt device study into build/study/devices (265 CPU-s of ngspice in the run that doc/schmitt_devices.rst names; CI does not run it) |
| study-clkbuf | runs the clock buffer study into build/study/clkbuf, on schematics and then on the drawn and extracted variants, and writes doc/clkbuf_devices_table.rst (CI does not run it) |
| study-buf8 | runs the input-stage study of rulv_buf_8 into build/study/buf_8 on the drawn and extracted variants, and writes doc/buf_8_stages_table.rst (CI does not run it) |
| drive-figures | writes doc/drive_figures_table.rst, the input capacitance, FO4-like delay and transition, leakage and area of rulv_inv_4, rulv_buf_8 and rulv_invhvt_1 beside rulv_inv_1 and the kit's inv_1, from the Liberty in build/lib |
| bench-char | prints the CPU seconds of every cell at every corner, and each stage's total, from the records of the last characterisation (a benchmark, not a test) |
| profile-char | profiles three slow jobs of the characterisation (doc/characterisation.rst); CI does not run it |
| update-views | copies the built LEF, Liberty (rulv and kit cells) and Verilog into lef/, lib/ and verilog/, so that you can commit them |

CI never calls `update-views`, so sign-off compares the committed views with the ones that CI has just built. Run it yourself when a change to a cell or to the characteriser is meant to change a view.

## Sign-off

Sign-off is the machine's `signoff` command, configured in `signoff/rulv.toml` for the library's cells, in `signoff/hd_harvester.toml` for the kit cells' Liberty at the harvester corners and in `signoff/wakeup.toml` for the wake-up counter block:

```
signoff run signoff/rulv.toml
signoff run signoff/hd_harvester.toml
signoff run signoff/wakeup.toml
```

`make test` runs all three, in that order. The kit cells are simulated on their own layouts as signoff extracts them (`parasitics = "c"`), and that configuration sets the same `gmin` and `abstol` as the library's.

The configuration sets `[spice] init = ["set ngbehavior=a"]`. signoff starts ngspice in HSPICE compatibility for SKY130, and in that mode ngspice solves a fresh operating point at every point of a DC sweep, so the hysteresis bench of rulv_stinv_1 lost its branch at V_TH-. With ngspice's own behaviour the sweep follows its branch, and the characteriser's decks run the same way.

The library is signed off only when the last line printed is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing check stands on the pending list in `signoff/pending`, which CI prints. That list also holds every cell, specification row and fault of the release plan that is not built yet, so no release is cut while it holds a row. Any other ending is a failure.

## Tools

| tool | used for |
| --- | --- |
| signoff | sign-off of cells, views and block |
| ngspice | simulation of benches and characterisation decks |
| Magic | DRC and extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck, and viewing GDS |
| Yosys | reading the Liberty files back in the tests, and synthesis of the block |
| Icarus Verilog | compiling the Verilog models in the tests |
| Verilator | the block's testbench, which signoff builds and runs |
| OpenROAD, with OpenROAD-flow-scripts in `$FLOW_HOME` | synthesis, placement and routing of the block |
| OpenSTA | reading the Liberty files back in the tests, and timing of the block at the harvester corners |
| Python 3.11 | the `rugged_swing` package and its scripts |
| GNU Make | the build |
| SKY130 kit | models, rule decks and sky130_fd_sc_hd, in `$PDK_ROOT/sky130A` |

## Python packages

The packages are pinned in `pyproject.toml` and installed into `.venv` by `make venv`.

| package | version | used for |
| --- | --- | --- |
| PDKMaster | 0.12.1 | the technology data model that the rule values are read from |
| c4m-pdk-sky130 | 0.2.7 | PDKMaster's SKY130 technology, the source of every layer number, width, spacing and enclosure |
| c4m-flexcell | 0.4.7 | only the trial described below |
| gdstk | 1.0.2 | drawing every cell and reading GDS for the LEF writer |
| scipy | 1.17.1 | solving the Schmitt-trigger model |
| numpy | 2.4.6 | array arithmetic in the model and the characteriser |
| matplotlib | 3.10.8 | the plots of the Schmitt model report |
| liberty-parser | 0.0.29 | writes the Liberty files through its data model and reads the cell functions |
| pytest | 9.2.0 | the unit tests |

## Why gdstk and not c4m-flexcell

c4m-flexcell 0.4.7 was tried on this library's template before any cell was drawn. A StdCellCanvas with a cell height of 2.72 um, a placement grid of 0.46 um, 0.48 um rails, nfet_01v8_lvt and pfet_01v8 at a minimum width of 0.42 um does not produce cells that fit sky130_fd_sc_hd rows. flexcell draws its rails on the top layer of the first contact, which on SKY130 is li1, not met1. The inverter therefore has both rails on li1 inside the cell (y = 0 to 0.48 um and 2.24 um to 2.72 um), with no met1 and no mcon, and its rail centres are 2.24 um apart instead of the row's 2.72 um. A two-stage buffer (buf_x2) is not drawn at all. It stops with `ValueError: Not enough height for fitting one row`.

For these reasons every cell is drawn with gdstk by `rugged_swing.layout`, while the rule values still come from c4m-pdk-sky130. You can repeat the trial with:

```
.venv/bin/python scripts/flexcell_trial.py
```

It prints:

```
flexcell_trial: c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7, PDKMaster 0.12.1
flexcell_trial: canvas height 2.72 um, grid 0.46 um, rails 0.48 um, nwell edge 1.305 um, nfet_01v8_lvt / pfet_01v8 min W 0.42 um
flexcell_trial: flexcell metal1 is PDKMaster layer li (top of licon)
flexcell_trial: drawing inv_x1
inv_x1: boundary x = 0.000 to 1.380 um, y = 0.000 to 2.720 um
inv_x1: li1 (67/20) drawn: yes (13 shapes)
inv_x1: li1 bottom rail: y = 0.000 to 0.480 um, centre 0.240 um
inv_x1: li1 top rail: y = 2.240 to 2.720 um, centre 2.480 um
inv_x1: met1 (68/20) drawn: no (0 shapes)
inv_x1: met1 bottom rail: none
inv_x1: met1 top rail: none
inv_x1: mcon drawn: no (0 shapes)
inv_x1: li1 rail centres 2.240 um apart
template: met1 rails y = -0.240 to 0.240 um and 2.480 to 2.960 um, centres 2.720 um apart
flexcell_trial: drawing buf_x2
buf_x2: ValueError: Not enough height for fitting one row
buf_x2: raised in _add_viawire (pdkmaster/design/layout/_circuitlayouter.py:666)
```

Add `--gds FILE` if you want to look at the flexcell inverter in KLayout.

## Repository layout

| folder | contents |
| --- | --- |
| cells/ | one folder per cell with its hand-written schematic (`CELL.spice`) |
| rugged_swing/ | the Python package: template, layout generators, LEF, Liberty and Verilog writers, the characteriser, ngspice helpers and the unit-current bench |
| lef/ | committed LEF views, copied from build/lef by `make update-views` |
| lib/ | committed Liberty files, copied from build/lib by `make update-views` |
| verilog/ | committed Verilog models, copied from build/verilog by `make update-views` |
| benches/ | benches that signoff, the tests or you run, such as the hysteresis bench of rulv_stinv_1, the edge bench of rulv_clkbuf_8, the edge-balance bench and the kit driver survey |
| block/wakeup/ | the wake-up counter: RTL, testbench, SDC, flow configuration with its hook scripts, and `design.json` |
| signoff/ | the signoff configurations, the locked limits, the kit cell list and the pending list |
| tests/ | unit tests, with their own cases, fixtures taken from elsewhere and fault patches |
| doc/ | the user documentation and cell datasheets |
| scripts/ | stand-alone scripts such as the flexcell trial |

Everything that the build writes goes under build/, which is not committed.
