# Domino-Warden

Domino-Warden is warden_sg13g2, a hardened domino cell library for IHP SG13G2. It serves
wide-fan-in OR and AO trees that must be fast, tolerate injected charge and leak little while the
clock is parked. Every cell uses 1.2 V sg13_lv devices, is laid out by the project's own Python
generators on klayout.db, and ties its own wells through guard rings.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every cell from source (GDS in build/gds, LEF in build/lef), checks the dynamic-node spacing rule, characterises the cells (Liberty in build/lib) and three kit cells at the typical corner, places and routes the central-stage block, times it at three corners, and runs the sign-off, `signoff run signoff/warden.toml` and `signoff run signoff/kitref.toml` |
| `make test` | installs the Python packages of requirements.txt and runs the tests with pytest |

`make install` installs the Python packages alone. `make` and `make test` call it, and the other
targets do not.

CI runs `.ci/run`, which installs what it uses, runs `make test`, rebuilds every cell, checks the
spacing rule, extracts the cells, characterises them, characterises the kit cells of the reference
check at the typical corner, places and routes the block and times it, runs both sign-off
configurations whole, with the domino benches on the extracted cells, and prints the open items of
signoff/pending. Other targets are `make gds`,
`make lef`, `make spacing` (the dynamic-node spacing rule, report in build/spacing), `make extract`
(netlists in build/extracted), `make lib` (Liberty at the three corners in build/lib, with the
domino constraints, whose searches start from the values committed in lib/),
`make verilog` (Verilog from the committed Liberty in build/verilog), `make views` (copies the
built LEF, Liberty and Verilog into lef/, lib/ and verilog/ for committing), `make kitref` (the
kit cells at the three corners, copied into lib/kitref), `make block` (the central-stage block by
OpenROAD-flow-scripts, in build/block), `make block-timing` (the block's own timing at the three
corners, report in build/block_timing/report.txt, after `make block`), `make sizing` (the
domino benches on the schematics of cells/, as doc/sizing.rst uses them), `make hardening`
(critical charge, unity noise gain and noise immunity of the extracted domino cells at every corner
and temperature, report in doc/results/hardening.rst, as doc/hardening.rst describes), and `make
sizing-study` (the candidates of SDOM_OR2's two-finger stage drawn, extracted and run through the
benches at every corner and temperature, report in doc/results/sizing.rst, as doc/sizing.rst
describes; 2,486 s for six candidates with `JOBS=6` on 6 cores at commit c9f4623). `JOBS=N` sets the characteriser's workers, the flow's
threads and the study's parallel runs.

## CI wall time

`.ci/run` at commit 1f85cab, on a clean clone pinned to 2 cores of an 8-core machine with
`taskset -c 6,7`, an empty HOME and nothing else running, printed these times. The Python
packages were already installed there, so the install step excludes the downloads of a fresh
machine.

| step | wall time (s) |
|---|---|
| install | 3 |
| tests | 84 |
| layout and LEF | 1 |
| spacing rule | 1 |
| extraction | 10 |
| characterisation, three corners, with the constraints | 267 |
| kit reference, typical corner | 96 |
| block place and route | 57 |
| block timing, three corners | 0 |
| signoff, with the domino, cascade and hardening benches | 528 |
| signoff of the kit reference | 54 |
| whole run | 1101 |

The machine's speed varies from run to run, and more so with other work on its other cores: the
same characterisation took 354 s at commit 0d0a2be and 366 s at commit 41595ad.
doc/characterisation.rst keeps the cost model: the run time of each cell and kind of run, and the
projection of the second stage.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, the kit reference, the benches' specification rows and the project's faults |
| Python 3.11 with klayout and pytest | layout generators, LEF writer, characteriser, tests |
| ngspice, and its shared library /usr/local/lib/libngspice.so | the characteriser drives the library through ctypes; signoff runs ngspice |
| Magic, Netgen, KLayout | run by signoff |
| OpenSTA | the block's timing script, the tests of the constraints, and run by signoff |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | `make block`, with the platform and design of block/ |
| Icarus Verilog | the test of the Verilog models |
| make, patch, time | the build, the faults check's patches, and the flow's step timer |

The process kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on signoff/pending with its reason, and no release is made while that list holds a
row.

## Layout of the repository

| path | holds |
|---|---|
| warden/template.py | the row template's numbers |
| warden/pcells.py | ringed transistor strips, contacts and vias on klayout.db |
| warden/layout/ | one generator per cell topology |
| warden/lef.py, warden/spacing.py | the LEF writer and the dynamic-node spacing rule |
| warden/char/ | decks, measures, the Liberty writer and reader, the Verilog writer, the Verilog behaviour, and the second simulations of the constraints and of INV_X1's tables between their points |
| cells/ | CDL, written apart from the layout |
| warden/studies/ | the candidates and the report of the sizing study |
| benches/ | the domino benches, the sizing study's configuration and CLK deck, and the probes of the second review |
| block/ | the central-stage block: netlist, SDC, design configuration, the flow's platform overlay and the timing script |
| warden/timing.py | the checks of the block's timing that OpenSTA does not make, and the report |
| lef/, lib/, verilog/ | committed views; lib/kitref holds the kit cells' Liberty of the reference check |
| signoff/ | configurations, locked limits, open items |
| tests/ | pytest; cases/ holds inputs made here, faults/ the planted faults |
| doc/ | row template, domino layout, sizing, characterisation, hardening studies, the block, design review |

## Status

Every central cell, INV_X1, TIEHI, TIELO, TAP, FILL_X1, FILL_X2, FILL_X4, DOM_OR2 and SDOM_OR2,
passes drc, abutment, lvs, pex, lef, original, logic and arcs in `signoff run signoff/warden.toml`,
and the domino cells meet their holding, parked-current, keeper-margin and cascade rows on the
extracted netlists. Liberty and Verilog are characterised at three corners, with the domino
constraints at both CLK edges and the pulse widths. The central-stage block routes with every
row cell and passes signoff's routed check, and its own timing passes at three corners
(doc/block.rst). OpenSTA warns on the setup at the rise of CLK of the latch form, and checks no
pulse width on DOM_OR2; both stand as `tool:` rows. The second-stage cells and most studies are
open, and signoff/pending lists them.
