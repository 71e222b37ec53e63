# cureg

cureg is a library of radiation-hardened standard cells for the IHP SG13G2 PDK, together with a Python tool that builds a hardened configuration-register macro from them. Each register bit is a temporally hardened D flip-flop whose state drives one 3.3 V control line through an up-shifter and an isolation clamp. The clamp holds the line low while the 1.2 V domain is off.

Leaf layouts are solved from each cell's schematic (with z3 or OR-Tools) and drawn with klayout.db. The same geometry gives the GDS, the CDL and the LEF.

## Setup

The project needs these commands on PATH:

- python3 (3.11) and make
- ngspice, magic, netgen and klayout
- `signoff`, the sign-off command

The kit is found under `$PDK_ROOT/ihp-sg13g2`.

On a fresh machine we run `make` and then `make test`. `make` installs the package and its dependencies into `.venv` and builds every cell view that exists so far. `make test` runs the unit tests, rebuilds the views, runs the whole signoff run and then prints `signoff/pending`. It fails when signoff fails.

Every Python package the project uses (z3-solver, ortools, klayout, numpy and pytest) is served by PyPI at the version pinned in `pyproject.toml`, and `make` installs it from there.

## Sign-off

The last line of `signoff run signoff/cureg.toml` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which holds one row for each item not yet met. `make signoff` fails on any other verdict.

## CI

CI runs `.ci/run` in a fresh clone. The script checks that the tools above are on PATH, creates the virtual environment inside the clone and runs `make test`. It prints `signoff/pending` at the end whatever the result and exits with the status of `make test`.

## Cells

The cells are listed once, in `cells/cells.toml`, which the leaf generator, the characteriser, the Makefile and the tests read. A new cell is one entry there and its schematic in `cells/SHORT/`. `cureg cells` prints the list.

| cell | function | domain | kind | size |
|---|---|---|---|---|
| cureg_celem_1 | inverting 2-input C-element, Y = !A while A = B, floating otherwise | 1.2 V | row | 4 sites, 1.92 by 3.78 um |
| cureg_tdly_1 | non-inverting t-delta delay element, four inverters with 0.5 um gates | 1.2 V | row | 11 sites, 5.28 by 3.78 um |
| cureg_tap_1 | tap slice, VDD NWell tie and VSS substrate tie | 1.2 V | row | 1 site, 0.48 by 3.78 um |

Each size is the optimum that both solvers prove (`cureg leaf CELL --solver z3` and `--solver ortools` give the same objective). The kit's sg13g2_nand2_1 is also 4 sites, and its sg13g2_dlygate4sd3_1 is 9 sites with a shorter delay. The tap has no devices and is drawn from the slice template alone. The delay element's design and its t-delta are in `doc/tdly.md`.

## Views

| view | made by | committed |
|---|---|---|
| layout source `cells/CELL/CELL.layout.json` | `cureg leaf CELL --solver z3` | yes |
| LEF `lef/CELL.lef` | `cureg leaf` | yes |
| GDS and CDL under `build/` | `cureg leaf` | no |
| extracted netlist `build/extracted/CELL.spice` | `signoff extract signoff/cureg.toml CELL` | no |
| Liberty `lib/cureg_typ.lib`, `lib/cureg_slow.lib` | `cureg char CELL --corner typ` and `--corner slow` | yes |
| Verilog `verilog/CELL.v` with specify delays | `cureg char CELL --corner typ` | yes |

`cureg char` runs ngspice on the extracted netlist, one run a folder and one thread a run, with as many workers as there are cores, and prints the core-minutes it used. The Liberty holds 5 by 5 delay, slew and internal energy tables over input slew (20 to 80%) and load, pin capacitances, and leakage in every input state. In CI the views are rebuilt under `build/rebuilt/` and signoff compares them with the committed ones.

The Verilog model of the C-element drives z while A and B differ, as its three-state Liberty view and signoff's logic check have it. A trireg output, which keeps the held value in simulation, was the first choice. signoff judges the transistors' output as floating in those states, and Icarus Verilog 13 and Verilator 5 do not read trireg, so the model uses a plain net. That the extracted C-element keeps its value while one input alone has moved is checked in ngspice by `tests/test_spice.py`.

## CI time

Each run prints the wall time of the install, of every `make test` stage and of the whole run, and `cureg char` prints the core-minutes of its ngspice runs. The `.ci/run` on a fresh clone of commit 1d03938, on an 8-core machine, took:

| stage | wall time |
|---|---|
| install | 40 s |
| views (leaf solve and drawing of three cells) | 12 s |
| extract | 2 s |
| char, two corners of the C-element (62 ngspice runs each, 9.3 core-minutes) and the delay element (11 runs each, 3.7 core-minutes) | 126 s |
| unit tests | 56 s |
| signoff run, with 30 mismatch samples of the t-delta bench and two faults | 47 s |
| whole run | 283 s |

The timing of a run pinned to two cores has not been taken yet.
