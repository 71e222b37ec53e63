# cureg

cureg is a library of radiation-hardened standard cells for the IHP SG13G2 PDK, together with a Python tool that builds a hardened configuration-register macro from them. Each register bit is a temporally hardened D flip-flop whose state drives one 3.3 V control line through an up-shifter and an isolation clamp. The clamp holds the line low while the 1.2 V domain is off.

Leaf layouts are solved from each cell's schematic (with z3 or OR-Tools) and drawn with klayout.db. The same geometry gives the GDS, the CDL and the LEF.

## Setup

The project needs these commands on PATH:

- python3 (3.11), make and GNU time (`/usr/bin/time`)
- ngspice, magic, netgen and klayout
- openroad, yosys, iverilog and vvp
- `signoff`, the sign-off command

The kit is found under `$PDK_ROOT/ihp-sg13g2`, and OpenROAD-flow-scripts under `$FLOW_HOME`.

On a fresh machine we run `make` and then `make test`. `make` installs the package and its dependencies into `.venv` and builds every cell view that exists so far. `make test` runs the unit tests, rebuilds the views, runs the whole signoff run and then prints `signoff/pending`. It fails when signoff fails.

Every Python package the project uses (z3-solver, ortools, klayout, numpy, pytest and pytest-xdist) is served by PyPI at the version pinned in `pyproject.toml`, and `make` installs it from there.

## Sign-off

The last line of `signoff run signoff/cureg.toml` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which holds one row for each item not yet met. `make signoff` fails on any other verdict.

`cureg check` is the user's last command. It runs `make`, which rebuilds the views, and then `signoff run signoff/cureg.toml` as it is, with the virtual environment first on PATH. signoff's output is printed unchanged and `cureg check` exits with its status, or with make's where make fails.

## CI

CI runs `.ci/run` in a fresh clone. The script checks that the tools above are on PATH, creates the virtual environment inside the clone and runs `make test`. It prints `signoff/pending` at the end whatever the result and exits with the status of `make test`.

## Cells

The cells are listed once, in `cells/cells.toml`, which the leaf generator, the characteriser, the Makefile and the tests read. A new cell is one entry there and its schematic in `cells/SHORT/`. `cureg cells` prints the list.

| cell | function | domain | kind | size |
|---|---|---|---|---|
| cureg_celem_1 | inverting 2-input C-element, Y = !A while A = B, floating otherwise | 1.2 V | row | 4 sites, 1.92 by 3.78 um |
| cureg_tdly_1 | non-inverting t-delta delay element, a short-gate inverter and three with 0.57 um gates | 1.2 V | row | 10 sites, 4.80 by 3.78 um |
| cureg_tap_1 | tap slice, VDD NWell tie and VSS substrate tie | 1.2 V | row | 1 site, 0.48 by 3.78 um |
| cureg_tff_1 | temporal flip-flop slice, rising edge, pins D, CLK, Q, QN, QF | 1.2 V | row | 87 sites, 41.76 by 3.78 um |
| cureg_lsup_1 | up-shifter, X = A at VDDH, X the latch node itself | 1.2 and 3.3 V | block | 25 sites, 12.00 by 3.78 um |
| cureg_isoclamp_1 | isolation clamp, Y = A and not ISO | 3.3 V | block | 11 sites, 5.28 by 3.78 um |
| cureg_bit_1 | register bit, CTRL = D as written while ISO is low | 1.2 and 3.3 V | block | 123 sites, 59.04 by 3.78 um |
| cureg_reg8 | register macro, eight bits in rows flipped in turn, CLK, ISO and the supplies shared | 1.2 and 3.3 V | block | 60.48 by 31.08 um |

The HV cells are described under HV cells below, and the macro under The register macro. Each leaf size is the optimum that both solvers prove (`cureg leaf CELL --solver z3` and `--solver ortools` give the same objective). The kit's sg13g2_nand2_1 is also 4 sites, and its sg13g2_dlygate4sd3_1 is 9 sites with a shorter delay. The tap has no devices and is drawn from the slice template alone. The delay element's design and its t-delta are in `doc/tdly.md`. cureg_tff_1 is tiled from solved sub-layouts (see below), the register bit is tiled from the listed cells, and `cureg macro` stacks the bit's rows into the macro.

## Leaf layouts

A leaf is solved from its schematic as one model. PMOS devices sit in the top diffusion row and NMOS devices in the bottom one, and every signal net has one horizontal Metal1 wire on a track between the rows. A diffusion contact reaches its wire either on a vertical Metal1 strip or on a Metal2 strap, which runs on a site column (a multiple of 0.48 um) with Via1 at both ends and a short Metal1 jog from the contact to the column. Each signal port also gets a pin column of its own, a site column inside its wire that no other net's Metal2 uses, where a Via1 and a vertical Metal2 wire from the level above can land. The objective is lexicographic: width in sites, then the number of Metal2 straps, then wire length, then diffusion span, then the length by which wires reach out to their pin columns.

With Metal2, cureg_tdly_1 is 10 sites, where it needed 11 on Metal1 alone. One contact of its third stage's output takes a strap, so the chain needs one diffusion break instead of two. cureg_celem_1 stays at 4 sites, because its three pin columns need three sites inside the cell. The unit tests hold both solvers to an exhaustive search of every placement, track, strap and pin column of a two-device inverter case, whose optimum uses one strap. A two-inverter chain (`tests/cases/metal2_buffer.sp`) has a 4-site layout with a strap and none on Metal1 alone, and the tests show both.

Over a lone contact (a device narrower than 0.64 um) the Metal1 patch under a strap's row via covers the contact's strip, so a strap with a short jog leaves a piece of Metal1 under M1.d (0.09 um2). The model leaves that rule out, because adding it to every leaf changes the optimum that the solvers pick among equal layouts of cells that never meet it. Instead, each solved leaf is drawn and its smallest piece of Metal1 measured. Where it is under M1.d, the leaf is solved again with a least jog for every strap candidate (21 grid steps, 0.105 um, over a lone contact), and a leaf still under M1.d is refused. Of the listed leaves only the up-shifter's input inverter is solved twice, with its 0.30 um NMOS 0.02 um further east than its first optimum.

## Views

| view | made by | committed |
|---|---|---|
| layout source `cells/CELL/CELL.layout.json`, with the up-shifter's two parts beside it | `cureg leaf CELL --solver z3`, or `cureg tile CELL` for a tiled cell | yes |
| LEF `lef/CELL.lef` | `cureg leaf` | yes |
| GDS and CDL under `build/` | `cureg leaf` or `cureg tile` | no |
| extracted netlist `build/extracted/CELL.spice` | `signoff extract signoff/cureg.toml CELL` | no |
| Liberty `lib/cureg_typ.lib`, `lib/cureg_slow.lib` | `cureg char CELL --corner typ` and `--corner slow` | yes |
| Verilog `verilog/CELL.v` with specify delays | `cureg char CELL --corner typ` | yes |
| the macro's layout source, LEF, Liberty (`lib/cureg_reg8_typ.lib`, `lib/cureg_reg8_slow.lib`) and Verilog, and its GDS and CDL under `build/` | `cureg macro --bits 8 --out build/` | all but the GDS and CDL |

`cureg char` runs ngspice on the extracted netlist, one run a folder and one thread a run, with one worker for each CPU that the process may run on (so `taskset` limits it), and prints the core-minutes it used (ngspice's processor time). The Liberty holds delay, slew and internal energy tables over input slew (20 to 80%) and load, pin capacitances, and leakage in every input state. The C-element and the delay element have 5 by 5 tables, the TFF 3 by 3. In CI the views are rebuilt under `build/rebuilt/` and signoff compares them with the committed ones.

The largest time step is 5 ps. At 1 ps the C-element's tables at typ moved by at most 0.8 ps and its characterisation cost 2.3 times as much.

The Verilog model of the C-element drives z while A and B differ, as its three-state Liberty view and signoff's logic check have it. A trireg output, which keeps the held value in simulation, was the first choice. signoff judges the transistors' output as floating in those states, and Icarus Verilog 13 and Verilator 5 do not read trireg, so the model uses a plain net. That the extracted C-element keeps its value while one input alone has moved is checked in ngspice by `tests/test_spice.py`.

## The TFF slice

cureg_tff_1 follows the temporal flip-flop thesis (Ch. IV.B), with clocked tri-state inverters in place of its transmission-gate multiplexers. Each latch has a data tri-state inverter and a feedback tri-state inverter on its hold node, a cureg_tdly_1 from the hold node to the delayed hold node, a cureg_celem_1 on those two nodes that drives the setup node, and a second cureg_tdly_1 from the setup node back to the feedback tri-state inverter. The feedback tri-state inverter inverts, so no inverter sits ahead of the feedback delay element and each hold loop keeps two inversions (design review DR1). The master is open while CLK is low and the slave while it is high, and INVBW sits between MSetup and the slave's data tri-state inverter. The schematic is `cells/tff/cureg_tff_1.sp`.

| pin | direction | function |
|---|---|---|
| D | in | data, written on the rising edge of CLK |
| CLK | in | clock |
| Q | out | SHold through two inverters |
| QN | out | SHold through an inverter, the inverse of Q |
| QF | out | SSetup through an inverter, so QF = D as written |
| VDD, VSS | supply | Metal1 rails |

SSetup moves only once SHold and its delayed copy agree, so QF, and not Q, will feed the up-shifter in the register bit. The slice has no reset.

Before the layout was drawn, `tests/test_tff_schematic.py` ran the schematic at typ and slow (`tests/cases/tff_schematic.sp`). The deck writes each level on a rising edge, holds CLK high and then low for 22 ns each, and measures every storage node over each window in which its latch is closed. The test requires the window to be at least 20 times the t-delta measured inside the slice, capture on Q, QN and QF, and no node moving by more than 10% of VDD. In ngspice runs of that deck in the work tree on 217c5f0, t-delta inside the slice was 567.6 ps at typ and 893.8 ps at slow (the lesser edge, MHold to dMHold), and the largest move of a held node was 4.9% of VDD, on SHold at the CLK edges at both corners.

### Tiling

`cureg tile tff` reads `cells/tff/tff.floorplan.toml` and writes the layout source, GDS, CDL and LEF of the slice, as `cureg leaf` does for a leaf. The sub-leaves in the table below that are not listed cells are defined in the slice's schematic and solved by the leaf generator with OR-Tools. The floorplan gives the order of the sub-layouts from west to east, their flips, and a Metal3 track for every net that joins two or more of them. Each such net is reached by a Metal2 drop at each of its pin columns, with Via1 on the pin's Metal1 wire and Via2 on the run. The tiler fails on a floorplan that leaves an instance out, places one twice, gives a net no track, or lets two runs meet.

| sub-layouts, west to east | cell | sites |
|---|---|---|
| master feedback delay (XMFDLY, flipped) | cureg_tdly_1 | 10 |
| INVBW | cureg_tff_inv, PMOS 0.75, NMOS 0.50 | 3 |
| master C-element (XMCELEM) | cureg_celem_1 | 4 |
| master hold delay (XMDLY, flipped) | cureg_tdly_1 | 10 |
| master tri-state inverters (XMFDBK, XMDATA) | cureg_tff_tinv, PMOS 0.75, NMOS 0.50 | 5 + 5 |
| local clock (XCLK), CN and CP | cureg_tff_clk, PMOS 1.40 and 1.20, NMOS 1.00 and 0.86 | 6 |
| slave tri-state inverters (XSDATA, XSFDBK, both flipped) | cureg_tff_tinv2, PMOS and NMOS 0.90; cureg_tff_tinv | 5 + 5 |
| output stage (XOUT), SHold to QB to Q, SHold to QN | cureg_tff_out, QB PMOS and NMOS 0.90, Q PMOS 1.60, NMOS 1.00, QN PMOS 0.42, NMOS 0.30 | 7 |
| slave hold delay (XSDLY) | cureg_tdly_1 | 10 |
| slave C-element (XSCELEM) | cureg_celem_1 | 4 |
| QF inverter (XQF) | cureg_tff_inv | 3 |
| slave feedback delay (XSFDLY) | cureg_tdly_1 | 10 |

Widths are in um and every gate is 0.13 um long. A PMOS wider than the 1.19 um that the P row holds is folded into equal fingers by the leaf generator. A single PMOS finger of 0.9 um is the widest that keeps an inverter in three sites and a tri-state inverter in five: at 0.94 um the inverter needs four, and a tri-state inverter of 1.0 um found no layout within eight, because the taller P row leaves too few Metal1 tracks between the rows.

The slice is 87 sites, 41.76 by 3.78 um, or 157.85 um2 by its outline, against the specification's 160 um2. The four delay elements take 40 of those sites. signoff's spec check measures the area as the bounding box of every drawn layer, wells included, so the tff_area row is on the pending list with that reason.

### Speed and clock energy

The local clock sits between the master and slave tri-state inverters, so CN and CP span those four cells alone (about 10 um), and their Metal3 runs lie five tracks apart. The slave's data tri-state inverter and the clock inverters are wider than the rest. Q and QN each take their own stages off SHold, so that neither output's load moves the other's delay, and QN's inverter is small because every gate on SHold slows CLK to Q. The delay element's first stage has 0.13 um gates (`doc/tdly.md`), so a hold or setup node carries 0.09 um2 of its gate instead of 0.76 um2. The hardening is unchanged. Every pair of `rules/hardening.toml` keeps a delay element between its nodes, and t-delta inside the slice grew by 1 to 2% (below).

| figure, typ, 10 fF, 50 ps CLK edge | slice before | slice now | sg13g2_dfrbp_1 |
|---|---|---|---|
| CLK to Q, Q rise / fall (ps) | 549 / 644 | 248 / 247 | 196 / 194 |
| energy per cycle, D held (fJ) | 57.3 | 30.9 | 21.2 |
| CN, CP and SHold wiring, extracted (fF) | 11.3, 11.1 and 7.5 | 4.4, 4.3 and 4.5 | |
| t-delta inside the slice, typ / slow (ps) | 615.6 / 981.4 | 620.2 / 997.6 | |
| sites, outline area (um2) | 86, 156.04 | 87, 157.85 | 29, 52.62 |

Before is `cureg compare --corner typ` on f5bbfa2, whose slice is that of b316e46 (its slow t-delta from the run on b316e46), and now is `cureg compare` on 9fe2432. The wiring is the sum of the extracted coupling capacitances of each net in `signoff extract` of either layout. The targets were CLK to Q within 1.3 times the kit cell's slower edge and the energy with D held within 1.5 times its figure: the slice is at 1.27 and 1.46 at typ, 1.28 and 1.46 at slow (`doc/compare.md`). The price is the CLK pin, whose capacitance grew from 2.3 to 4.4 fF in the typ Liberty (2.8 fF for the kit cell).

### Hardening spacing

`cureg spacing CELL` extracts the nets of the drawn GDS with klayout.db and prints, for every pair of `rules/hardening.toml`, the least distance between a diffusion of one node and a diffusion of the other. The floorplan keeps a delay element between the nodes of each pair, and each delay element is flipped so that its output stage lies at the end away from its input node. The `spacing` bench runs the same module and gives the hardening_spacing row its figure.

| pair | least spacing (um) |
|---|---|
| MHold, dMHold | 4.275 |
| MSetup, MFdbk | 5.715 |
| MHold, MSetup | 6.160 |
| dMHold, MFdbk | 7.820 |
| SHold, dSHold | 7.635 |
| SSetup, SFdbk | 6.765 |
| SHold, SSetup | 8.470 |
| dSHold, SFdbk | 7.820 |

The figures are from `cureg spacing cureg_tff_1` in the work tree on f5bbfa2 with this layout, against the extracted netlist of the same layout. The least pair, MHold with dMHold, keeps 4.275 um against the specification's 3.0 um. The command also checks that the netlist that signoff extracted from the same layout names every node of the pairs and holds one MOS device for each gate of the GDS (75 in this slice, each folded finger a device of its own), so the figure is that circuit's.

The fault `spacing_pairs` places the master C-element after its hold delay element, beside the tri-state inverters that drive MHold. MHold and MSetup are then 1.360 um apart and the row fails.

### Characterisation

`cureg char tff --corner typ|slow` characterises the extracted slice as a rising-edge flip-flop (`ff` group, next state D) and writes its Liberty cell and `verilog/cureg_tff_1.v`. Each corner starts with one run that measures t-delta inside the slice (MHold to dMHold, the lesser edge), and every window of the other runs is a multiple of it.

- CLK to Q, QN and QF on a 3 by 3 grid of CLK slew (20, 150 and 600 ps) and load (1, 6 and 24 fF). Every output carries the load and is measured in the same run, which writes 0, then 1, then 0, and ends with a clock cycle in which D does not change. The same run gives the pin capacitances, the CLK energy with the outputs quiet and the D energy with the master open.
- Setup and hold of both D edges, and the least CLK high and low widths, from bisections on the captured value. A trial passes when Q, QN and QF all hold the expected level 6 t-delta after the last input change. Setup and hold are searched at every point of D slew (20, 150 and 600 ps) by CLK slew (the same three), with both pins ramping at that point's slews, and the Liberty states them as 3 by 3 tables (`constraint_template_3x3`, D's slew first as in the kit's Liberty). A setup trial keeps D at the new value after the edge. A hold trial has D arrive at the stated setup of the other D edge, the one that brings the value the hold keeps, and leave at the point's D slew. A timing tool reads the setup at the arriving edge's slew and the hold at the leaving edge's, so each hold is searched with D arriving at 20, 85, 150, 375 and 600 ps, at the setups that the table gives for those slews at the hold's CLK slew, and the Liberty states the latest of the five. Where D's two edges come closer than a ramp, their ramps add as from a linear driver, and D turns back short of the rail. Edges of two slews lie at least half the greater ramp apart, so each still crosses half its swing at its own time. Each bisection runs an end of its bracket only where no trial in between has passed or failed beside it. A width trial moves D long before the pulse, at 150 ps, so a pulse that the slave or the master filters leaves the old value on QF. The Liberty states each hold and width 10% of its own size past the last passing trial, and every setup of a table the same room past its own, 10% of the table's least setup, each at least 0.01 t-delta. D arriving at any setup of the table then leaves the same room, so the hold that it needs moves little with its slew: on the bit at typ, the five arrivals' holds with a 600 ps leaving edge lay within 11 to 15 ps of each other, and with room that grew with the setup, the 600 ps arrival's lay 16 to 22 ps before the others' (hold searches of one arrival each, at CLK 150 and 600 ps, in the work tree that became 3a20cf6). The Verilog model's `$setuphold` takes the greatest setup and the greatest hold of the tables, over both D edges.
- Leakage in all eight states of CLK, D and the stored bit, each held for 4 ns from an `.ic` on the storage nets. An operating point with `.nodeset` alone fell back to one stored value.
- A write's energy, less leakage and the loads' CV2, is carried by Q alone, so a power tool that adds the outputs' energies counts a write once.

The slice has no reset. signoff's logic check starts it from the state that `[[cell]] start` in `signoff/cureg.toml` gives, which stores 0. The arc runs use a 5 ps largest step, because a 20 ps step overstated the output slews at 1 fF by up to 9 ps. The searches read only final levels and use 20 ps. Every PWL corner lies on a 1 ps grid, because ngspice-45 stopped with "timestep too small" at a corner 0.1 ps off it.

| figure | typ | slow |
|---|---|---|
| t-delta inside the slice (ps) | 620.2 | 997.6 |
| CLK to Q, rise / fall (ps) | 279 / 279 | 422 / 423 |
| CLK to QN, rise / fall (ps) | 285 / 307 | 432 / 474 |
| CLK to QF, rise / fall (ps) | 1000 / 960 | 1582 / 1521 |
| setup, D rise / fall (ps), D and CLK at 150 ps | 796 / 815 | 1295 / 1326 |
| setup over the table, least to greatest (ps) | 657 to 991 | 1110 to 1530 |
| hold, D rise / fall (ps), D and CLK at 150 ps | -15 / -7 | -33 / -29 |
| hold over the table, least to greatest (ps) | -104 to 128 | -167 to 149 |
| least CLK high / low width (ps) | 917 / 863 | 1475 / 1388 |
| CLK and D capacitance (fF) | 4.39 and 2.09 | 4.24 and 2.01 |
| leakage, mean of eight states (nW) | 3.01 | 13.99 |
| runs, core-minutes | 425, 8.56 | 426, 11.68 |

Delays are at the middle point of the grid (150 ps, 6 fF), and the setup, hold and width figures are the Liberty's. They come from `cureg char tff` in the work tree that became 9fe2432, and the setup and hold, runs and core-minutes from the run in the work tree that became 3a20cf6 (eight workers). A slower D edge asks for an earlier setup and lets the hold come earlier, and a slower CLK edge the other way round: at typ the rising setup runs from 657 ps (D at 20 ps, CLK at 600 ps) to 978 ps (D at 600 ps, CLK at 20 ps), and the falling hold that follows it in a write of 1 from -102 to +128 ps. Every output carries the same load in the arc runs. The `qnload` bench (`cureg/study/qnload.py`) measures CLK to Q and QN at a 150 ps CLK slew with Q at 24 fF and QN at 1 fF and the other way round, and our row `qn_load` asks that each delay lies within 5% or 2 ps of its table at the pin's own load. In runs of the bench in the work tree that became 9fe2432, Q lay within 0.7% of its table and QN within 0.05% at typ and slow. When the master closes, MHold is restored from MFdbk, which lags MSetup by one t-delta, so the slice samples D about 1.2 t-delta before the CLK edge. A D pulse shorter than about 1.2 t-delta never gets through the hold loops, so D must hold the new value for about that long whatever the edge. Searched alone, with D's other edge far away, the hold would be about -1.2 t-delta (-730 ps at typ in `doc/compare.md`), and D held only from the setup to such a hold is not written. The stated hold is therefore the one that D arriving at the stated setup needs.

The `window` bench (`cureg/study/window.py`) writes each level into the extracted cureg_tff_1 and cureg_bit_1 with D crossing half its swing toward the new value at the Liberty's setup time before the CLK edge, read at the arriving edge's slew, and back at its hold time, read at the leaving edge's slew, each read from its table as a timing tool reads it between points. Each edge of D takes 20, 85, 150, 250, 350, 450 and 600 ps, with every slew of the other edge, by CLK edges of 20, 85, 150, 350 and 600 ps, so the tables' points and slews between them, up to the pins' max_transition of 600 ps, which it reads from the Liberty and fails on if the Liberty admits more. A window narrower than half the greater of D's two ramps can't be drawn with both crossings at their times, and counts as not written. Our row `setup_hold_window` asks that Q, QF and every other output take the new value in all 980 such cases at each corner. The same writes at CLK edges of 150 ps, with one slew for both D edges and D leaving 30% of the hold, or at least 0.05 t-delta, earlier must not land (row `setup_hold_window_short`, 28 cases), so a hold stated far too late shows too. In runs of the bench on the Liberty of the work tree that became 3a20cf6 every case ended as stated at typ and slow, in 1206 and 1554 core-seconds. On the Liberty before, whose holds were searched with both D edges at one slew, the bench found 79 writes unwritten at typ and 40 at slow, nearly all with a 600 ps leaving edge.

signoff's arcs check judges a hold with D at the value to capture from the vector before, and asks that the cell be disturbed short of the hold. With D that early the slice still writes when D leaves about 1.2 t-delta before the edge, so signoff finds every stated hold of cureg_tff_1 and cureg_bit_1 too late at both corners (it takes one point of each table; at typ, CLK 20 ps and D 150 ps, it found the slice writing with D leaving at -142 and -147 ps against the stated -50 and -55 ps, in `signoff run signoff/cureg.toml` in the work tree of 3a20cf6). Those eight items stand on the pending list with a reason that starts with 'tool:', and the window bench stands in for them.

### Hold loops

The `holdloop` bench (`benches/holdloop.sp`, post step `cureg/study/holdloop.py`) writes each level into the extracted slice and then holds CLK high and low for 32 ns each, at least 20 t-delta at both corners. Each window starts 6 t-delta after the edge that closes its latch, and the bench measures t-delta inside the slice in the same run. Our row `hold_loop` asks that MHold and SHold never cross VDD/2 while their latch is closed. In `make signoff` in the work tree that became 6d91efb the count was 0 at typ and slow, and no closed hold node moved by more than 0.47% of VDD (MHold at slow).

### Pulse immunity

The `pulses` bench (`cureg/study/pulses.py`, a signoff command bench) measures t-delta inside the extracted slice at each corner and applies pulses of 0.5, 0.8, 0.9 and 0.95 times it, in both senses and with both stored bits: D pulses centred from -3 to +1 t-delta around a rising CLK edge in steps of 0.25 t-delta, and CLK pulses high from a low clock and low from a high one, with D opposite to the stored bit. Every case starts from a clean write and is judged 6 t-delta after its last input edge. It upsets the slice when Q or QF ends wrong or QF moves by more than 10% of VDD. The locked row `pulse_immunity` asks for no upset. The same cases run on the extracted sg13g2_dfrbp_1, and our row `pulses_catch_dff` asks that they upset it at least once, so the bench is shown able to fail. Widths of 1.05, 1.2 and 1.5 t-delta are run and listed too. The bench's design and outcomes are in `doc/pulses.md`.

| figure | typ | slow |
|---|---|---|
| upsets of the slice below t-delta, of 152 cases | 0 | 0 |
| upsets of sg13g2_dfrbp_1 below t-delta, of 152 cases | 42 | 42 |
| upsets of the slice past t-delta, of 114 cases | 17 | 17 |
| upsets of sg13g2_dfrbp_1 past t-delta, of 114 cases | 40 | 40 |
| greatest QF move in a held case below t-delta, % of VDD | 0.277 | 0.244 |
| core-seconds | 139 | 152 |

These are from the bench in `make signoff` in the work tree that became 6d91efb, and the QF move from the same bench in `make signoff` in the work tree of c1089d2, with the same counts. The slice's upsets past t-delta are at 1.5 t-delta, except a CLK high pulse of 1.2 t-delta with 1 stored, which writes the slice. `doc/pulses.md` compares them with the slice before it.

### Beside sg13g2_dfrbp_1

`cureg compare` measures the slice and the kit's sg13g2_dfrbp_1 with the same benches on their extracted netlists at typ and slow, writes `doc/compare.md`, and judges the slice's targets there: CLK to Q within 1.3 times the kit cell's slower edge, energy per cycle with D held within 1.5 times its figure, and the footprint within the specification's area row. At typ the slice is 3.0 times the kit cell's area, its CLK to Q is 1.25 times as long, and it draws 1.46 times the energy per cycle with D held and 2.9 times at 40% data activity, where every data change runs through four delay elements (`cureg compare` on 4840cd5). `tests/test_compare.py` holds the kit cell's CLK to Q to the kit's own tables, the leakage of both cells to their Liberty and the energy of one data change to the slice's Liberty, and tests the targets just past each bound. `tests/test_energy.py` holds the zero-activity energy of both cells to the sum of C times VDD squared over their clock nets, within 0.7 to 1.4 (1.10 for the slice and 1.11 for the kit cell in the same run).

## HV cells

The up-shifter and the isolation clamp are the 3.3 V end of every register bit. QF of the TFF drives the shifter's A at 1.2 V, the shifter's X drives the clamp's A at 3.3 V, and the clamp's Y is the control line. Both are blocks of row height, placed only in the macro's HV column.

| cell | devices | build |
|---|---|---|
| cureg_lsup_1 | LV input inverter to AN (PMOS 0.75/0.13 um, NMOS 0.30/0.70 um), HV pull-downs on A and AN (1.8 um, three fingers of 0.6 um, 0.45 um gates), cross-coupled HV PMOS pair (0.3 um, 0.5 um gates) | `cureg leaf lsup --solver ortools` |
| cureg_isoclamp_1 | N1 = NOR(A, ISO) and Y = NOR(N1, ISO), HV devices with 0.45 um gates | `cureg leaf iso --solver z3` |

X is the shifter's latch node itself. With VDD off, the low node of the pair floats up to about 0.5 V at typ and 0.7 V at slow, and an HV inverter fed by it would conduct microamps. The clamp's stages are therefore NOR gates on ISO, so while ISO is high every pull-up path is cut by a PMOS on ISO and both outputs are held low by an NMOS on ISO. With pull-downs of 1.2 um the schematic shifter did not flip at slow, so they are 1.8 um.

### HV template

An HV leaf takes its row edges and insets from the `[hv]` table of `rules/slice.toml`, and every value there follows from the kit's rules by name (pSD.j1, NW.c1, NW.d1, NW.e1, TGO.a, Gat.b1), as `tests/test_hv.py` checks. HV NMOS lie between 0.58 and 1.18 um, so a wider device is folded into equal fingers of at most 0.60 um. The PMOS sit in a VDDH NWell from 1.80 um up, and its tie lies inside the cell above the PMOS row, between 3.15 and 3.45 um, with its Metal1 0.18 um below the VDD rail's edge. ThickGateOx covers every HV device, from 0.42 um below the row to its upper edge, so flipped copies merge. VDDH reaches the tie through stacked Via1 and Via2 from a Metal3 stripe over the whole HV width, which is the VDDH pin of the LEF. The Metal1 rails carry VDD and VSS only. The clamp has no VDD at all, and the shifter's VDD rail ends where its HV part begins, because the tie's Metal1 would run beside it closer than M1.e allows.

`cureg leaf lsup` solves the shifter's LV and HV devices as two leaves on their own templates and places them in one row, the LV part to the west. Five sites between them keep the VDD NWell, which reaches 0.24 um past its part, NW.b1 (1.8 um) from the VDDH NWell. A and AN join the parts on the Metal3 tracks of `cells/lsup/lsup.floorplan.toml`. The parts' layout sources are committed beside the shifter's.

signoff takes a block's area as the bounding box of every drawn layer. `cureg leaf` prints that area beside the cell's locked row and writes no view when it is over the row.

| cell | sites | drawn outline | row |
|---|---|---|---|
| cureg_lsup_1 | 25 (LV 4, gap 5, HV 16) | 56.18 um2 | lsup_area, at most 60 um2 |
| cureg_isoclamp_1 | 11 | 23.71 um2 | isoclamp_area, at most 40 um2 |

These are from `cureg leaf lsup` on a925c7a and `cureg leaf iso` on 693b996. The kit's sg13g2_LevelUp, an IO cell with an output inverter, draws 95.19 um2 in its GDS.

### Characterisation

`cureg char lsup` and `cureg char iso` drive every pin in `hv_pins` of the cell table between 0 and VDDH and measure it at the library's thresholds of VDDH, and take energy and leakage from both supplies. The Liberty names VDDH as the related power pin of every 3.3 V pin, and signoff gets the same swing from `levels` and VDDH from the corner's `vddh` through `bias`. At an input slew of 0.08 ns and 2 fF, from `cureg char lsup` in the work tree that became a925c7a and `cureg char iso` on 693b996:

| arc | typ, rise / fall | slow, rise / fall |
|---|---|---|
| cureg_lsup_1 A to X | 377 / 280 ps | 850 / 739 ps |
| cureg_isoclamp_1 A to Y | 265 / 243 ps | 429 / 402 ps |
| cureg_isoclamp_1 ISO to Y | 205 / 40 ps | 344 / 58 ps |

The shifter's A is 11.9 fF at typ and its leakage 0.07 nW (0.64 nW at slow). With the first input NMOS (0.50/0.13 um, see Toggle rate) they were 10.0 fF and 0.03 nW (0.27 nW), and A to X took 409 / 276 ps at typ and 958 / 732 ps at slow.

Both cells at both corners take about 2 core-minutes.

### Toggle rate

The `rate` bench (`cureg/study/rate.py`, and `cureg rate --cell lsup|levelup --corner typ|slow`) drives A with a 1.2 V square wave of 125 ps ramps and finds, by ten bisections between 10 and 2500 MHz, the highest rate at which X, loaded by the clamp's A as in the bit, passes 90% and 10% of VDDH once each in every judged period. The kit's sg13g2_LevelUp is measured by the same bench with the same load, from the kit's SPICE netlist, because `signoff extract` does not extract the kit's IO cells. `tests/test_rate.py` holds the rate at typ to between 1.2 and 1.95 times 1 / (2 (delay + slew)) of X, measured at 50 MHz. The design of the bench is in `doc/rate.md`.

| figure | typ | slow |
|---|---|---|
| cureg_lsup_1, extracted (row lsup_rate, at least 100 MHz) | 1344.7 MHz | 493.3 MHz |
| sg13g2_LevelUp, kit SPICE netlist | 854.9 MHz | 370.7 MHz |
| least voltage of X after either edge of A (row lsup_x_least, at least -0.3 V) | -0.123 V | -0.148 V |

These are from `python -m cureg.study.rate` on the extracted netlists of the work tree that became a925c7a.

As A rises, AN falls and turns off the pull-down on X, and couples into X through that device's gate to drain capacitance, so X dips below VSS and the pull-down's drain junction is forward biased. Our row lsup_x_least holds X at -0.3 V or above at both corners, and the bench prints X's least voltage from the same 50 MHz run as its delays and slews. The first shifter, with a 0.50/0.13 um input NMOS, took X to -0.42 V at typ and -0.38 V at slow (`tests/cases/lsup_before.sp` keeps it as a case that misses the row). The input NMOS is now 0.30/0.70 um, so AN falls slowly and the pull-down turns off once MP2 already pulls X up. That costs one site and 2.2 um2 of drawn outline, raised the rate at both corners, and moved the bit's CLK to CTRL by at most 33 ps (1.2%). The sizing study is in `doc/rate.md`.

### Power-off

The `poweroff` bench (`cureg/study/poweroff.py`) runs on the extracted register bit, cureg_bit_1, with both stored bits side by side. ISO is high, VDD ramps to zero in 10 ns and in 10 us, stays there for 10 us and returns with ISO still high. The bit is then written with the level opposite to the one it stored and ISO is released, and CTRL must follow D within 10% of VDDH or the bench fails. The row poweroff_clamp judges the highest CTRL while ISO is high, from the first write through both ramps and the write after them, against the specification's 0.3 V at both corners. The VDDH current of one bit with VDD at zero is taken from DC operating points in both states of the shifter's latch, each checked to be in its state, because a transient of microseconds leaves the floating node short of its DC level. sg13g2_LevelUp is reported beside it, driving the same clamp. The design of the bench is in `doc/poweroff.md`.

| figure | typ | slow |
|---|---|---|
| highest CTRL while ISO is high (row at most 0.3 V) | 204 uV | 108 uV |
| VDDH current per bit, worse state (row at most 100 nA) | 0.00036 nA | 0.046 nA |
| CTRL after the release, D = 1 / D = 0 | 3.300 / 0.000 V | 3.000 / 0.000 V |
| core-seconds | 18.2 | 16.1 |

These are from the bench in `make signoff` in the work tree on a8e2703 with the bit (the core-seconds from a run of the bench alone, on an idler machine). The highest CTRL comes where X flips under a high ISO and couples into CTRL for about a nanosecond: at typ in the write once VDD is back, at slow as a bit that stored 0 powers up storing 1 (`doc/poweroff.md`). Since a bit may come back in either level, it is written before ISO is released. A test deck (`tests/cases/poweroff_release_first.sp`) releases ISO before the write, with D opposite to the level the bit powered up in, and the check fails on it. The line of a stored 1 falls to 10% of VDDH within 0.13 ns (typ) and 0.23 ns (slow) after ISO crosses half VDDH in the runs on the shifter and clamp alone (693b996), so VDD must not fall before that. The bench holds ISO high for 20 ns before the ramp.

## The register bit

cureg_bit_1 is the user's unit: D written on the rising CLK edge at 1.2 V, a hardened state, and a 3.3 V control line CTRL that holds its level through a 1.2 V power-off while ISO is high. Its schematic, `cells/bit/cureg_bit_1.sp`, places cureg_tff_1, cureg_lsup_1 and cureg_isoclamp_1 in one row. QF drives the shifter's A, so CTRL moves only once the slave's hold node and its delayed copy agree, the shifter's X drives the clamp's A, and the clamp's Y is CTRL. QN of the slice is left open.

| pin | direction | domain | function |
|---|---|---|---|
| D | in | 1.2 V | data, written on the rising CLK edge |
| CLK | in | 1.2 V | clock |
| ISO | in | 3.3 V | isolation, CTRL low while high |
| Q | out | 1.2 V | readback, the stored bit |
| CTRL | out | 3.3 V | control line, the stored bit while ISO is low |
| VDD, VSS | supply | | Metal1 rails, VDD over the 1.2 V part only |
| VDDH | supply | 3.3 V | Metal3 stripe over the HV part |

`cureg tile bit` tiles the three cells from `cells/bit/bit.floorplan.toml` with the slice's tiler, which takes a tiled slice or a split leaf as a sub-layout by flattening its committed layout sources. QF and X run on Metal3 tracks 5 and 6, which the cells leave free there, below the VDDH stripe. The bit is a block (LEF CLASS BLOCK), because its HV NWell must never meet a kit cell's VDD NWell. The bit has no reset and may power up storing either level, so ISO is held high from power-up until every bit has been written, as after a VDD power-off. It is 123 sites, 59.04 by 3.78 um, 223.17 um2 by its outline, exactly the sum of the three cells' outlines (87 + 25 + 11 sites); signoff's bounding box of every drawn layer is 272.10 um2.

`cureg char bit --corner typ|slow` characterises the bit with the slice's flip-flop characteriser, which now takes pins on VDDH (the cell table's `hv_pins`), draws energy and leakage from both supplies, and measures an output that also follows a side input (ISO). The arc runs hold ISO low, then add ISO edges with 0 and with 1 stored, and the leakage has the slice's eight states with ISO low and high. The ISO to CTRL tables take seven ISO slews (20, 50, 85, 150, 250, 400 and 600 ps) by the three loads: the arc runs give three of them, and a run for each other slew and load writes 1 and then moves ISO both ways. CTRL's fall after ISO bends between the arc runs' slews: at 1 fF and typ it rises from 24 ps at 20 ps to 31 ps at 85 ps and falls to -46 ps at 600 ps. In a sweep of fourteen ISO slews at each load, typ and slow, in the work tree that became 1d4b5e2, interpolation between these seven missed no slew by more than 0.42 of the allowance of 5% or 2 ps.

| figure | typ | slow |
|---|---|---|
| CLK to Q, rise / fall (ps) | 283 / 281 | 427 / 425 |
| CLK to CTRL, rise / fall (ps) | 2023 / 1764 | 3594 / 3274 |
| ISO to CTRL, CTRL rise / fall (ps) | 401 / 77 | 667 / 110 |
| setup, D rise / fall (ps), D and CLK at 150 ps | 803 / 815 | 1306 / 1326 |
| setup over the table, least to greatest (ps) | 664 to 991 | 1121 to 1530 |
| hold, D rise / fall (ps), D and CLK at 150 ps | -15 / -8 | -33 / -26 |
| hold over the table, least to greatest (ps) | -104 to 122 | -173 to 145 |
| least CLK high / low width (ps) | 935 / 863 | 1504 / 1397 |
| CLK, D and ISO capacitance (fF) | 4.39, 2.09 and 4.16 | 4.24, 2.02 and 4.02 |
| leakage, mean of sixteen states (nW) | 3.16 | 14.71 |
| runs, core-minutes | 437, 12.32 | 437, 17.93 |

Delays are at the middle point of the 3 by 3 grid (150 ps, 6 fF), from `cureg char bit` in the work tree that became 9fe2432, and the setup, hold, runs and core-minutes as for the slice. The setup and hold tables are found as the slice's are. CLK to CTRL is CLK to QF plus the shifter and the clamp; CTRL is judged 10 t-delta after each CLK edge in the arc runs (`phase_tdelta`), because at 24 fF it settles within 10% of VDDH only 7.4 t-delta after the edge at slow. ISO to CTRL runs from ISO's 50% point to CTRL's, with CTRL's crossing searched from the start of ISO's ramp, since a slow ISO edge moves CTRL before its own 50% point, and a rising ISO pulls CTRL down in 77 ps at typ.

The `isoslew` bench (`cureg/study/isoslew.py`) writes 1 into the extracted bit and moves ISO both ways at ISO slews midway between the tables' slew points and at 340, 362 and 568 ps, at every load of the index. Our row `iso_ctrl_between_slews` asks that every delay lies within 5% or 2 ps of the table as interpolated between its points. In runs of the bench on the Liberty of the work tree that became 1d4b5e2 the farthest was CTRL's fall at 500 ps and 24 fF, 3.5 ps late at typ and 8.7 ps (2.6%) at slow, in 179 and 231 core-seconds.

## The register macro

cureg_reg8 is the product: eight register bits that share CLK, ISO and the supplies, each with its own D, Q and CTRL. `cureg macro --bits 8 --out build/` stacks eight cureg_bit_1 rows, flipped in turn so that neighbours share a rail, with a cureg_tap_1 at the west end of each row, and writes the GDS, the block LEF, the CDL, the Verilog model and the Liberty at typ and slow. Its schematic, `cells/reg8/cureg_reg8.sp`, is committed as it is, not generated. Only 8 bits are signed off, and any other count is refused with a message that names the signed-off counts. The command also refuses a bit view that is missing (the bit's layout source, its extracted netlist or its characterisation at either corner) or stale (a characterisation older than the netlist it was run on, or of another area), and names it. `make` builds the macro after the characterisation.

| pin | direction | domain | where |
|---|---|---|---|
| D[7:0] | in | 1.2 V | west edge, Metal3, one a row |
| Q[7:0] | out | 1.2 V | west edge, Metal3, one a row |
| CTRL[7:0] | out | 3.3 V | east edge, Metal3, one a row |
| CLK | in | 1.2 V | south edge, a Metal4 column over every row |
| ISO | in | 3.3 V | south edge, a Metal4 column over every row |
| VDD, VSS | supply | | two Metal4 stripes each, joined to every rail of their net |
| VDDH | supply | 3.3 V | two Metal4 stripes over the HV column, joined to each row's Metal3 stripe |

The floorplan is `cells/reg8/reg8.floorplan.toml`. Each row's D and Q leave their pin columns on a Metal2 drop and run west on Metal3. D runs half a track off the slice's own tracks, midway to the next row's D run. Q runs on track 1, one track from the VSS edge that it shares with the next row's Q run, and a VSS line on Metal3 lies over every VSS rail between the two runs, joined to the VSS stripe's via stack on that rail. Without it the two Q runs coupled by 6.08 fF over 27 um, and an inner row's CLK to Q moved by up to 12% with what its neighbour wrote. On track 1 Q runs beside the slice's CN run (2.2 fF in every bit), which the Liberty's CLK energy takes in (below). CLK and ISO land on a Metal3 pad in every row and rise to a Metal4 column. The supply stripes are 1 um wide, VDD at 24.96 and 43.68 um, VSS at 30.72 and 48.96 um and VDDH at 50.88 and 53.76 um from the west edge, with stacked Via1 to Via3 on each rail that they cross. Metal5 is left free, so that the routed block can strap the supply pins to its TopMetal1 stripes (DR19). Before it writes, `cureg macro` checks every shape that it adds against the rows' own shapes and the other nets' added shapes with the kit's spacing rules, and that each via lands on metal. The whole macro's DRC is signoff's.

The macro is 60.48 by 31.08 um, 1879.72 um2 by its outline. The rows take 124 sites by 8 rows (1799.9 um2), and margins of 0.48 um west and east and 0.42 um south and north hold the tap slice's NWell and the HV column's ThickGateOx, which reach past the rows. The LEF is CLASS BLOCK, with obstructions over all of Metal1 and Metal2 and over Metal3 and Metal4 except around the pins.

### The macro's Liberty

The Liberty carries the 1.2 V interface only (DR4): CLK to Q[i], setup and hold of D[i] against CLK and the CLK pulse widths, with D, Q and CTRL as buses and an `ff_bank` of eight bits. Setup, hold and the pulse widths are the bit's. CTRL and ISO have a direction, VDDH as their related power pin and no arcs, and their timing is in the bit's Liberty. Energy and leakage are summed over the eight bits and the tap slices, which hold no devices (DR7).

Every input pin carries the macro's own wiring on it beyond the bit's, which `cureg macro` takes from `signoff extract` of the macro. The coupling between two signal pins counts twice, because both may move at once in opposite directions: neighbouring rows' D as a new word is set up, and their Q on one CLK edge. On CLK (8.23 fF) and ISO (4.10 fF) the wiring is added to the bits' summed capacitance, and it is mostly the Metal4 columns over the rails. On D[i] (9.44 fF) it is added to the bit's capacitance, and 3.87 fF of it lies between the D runs of rows 0 and 1, 2 and 3, and so on. Each Q[i] has a max_capacitance that is the bit's less its own wiring (9.83 fF on the outer rows and 9.86 fF on the inner ones, 6.47 fF of it to the VSS shield, and 0.016 fF between neighbouring Q runs). The CLK energy of each edge adds half of what the macro's wiring adds to the bits' own clock nets, CN and CP, which every CLK cycle charges once from VDD: 20.98 fF over the eight bits, most of it from the Q runs beside CN.

Each Q[i] has CLK to Q tables of its own, measured by `cureg macro` on the macro's extraction (`cureg/char/macroq.py`). One ngspice run a corner, CLK slew and load writes 0x55, 0xAA and 0x55 with the same load on every Q, so that every bit moves opposite to its neighbours, and measures every bit's delay and slew. CLK is high for 4 t-delta of the bit and low for 3, and D moves as CLK falls. The runs at 1 and 6 fF give those columns of the tables, and the 24 fF column is the bit's own moved by what the macro adds at 6 fF. The runs are kept under `build/char/CORNER/cureg_reg8/` for the netlist and the code that made them, and the twelve of them took 23.7 core-minutes in the work tree of b93d03c (9.1 at typ and 14.6 at slow). To check the move along the load index, two runs at typ with D moved 2 t-delta ahead, in the work tree that became 3ab6306, measured every bit at 6 and at 24 fF. The 24 fF delays were within 0.65%, and the slews within 1.84%, of the bit's tables at 24 fF moved by the macro's figures at 6 fF. Toward the light end the move fails for the inner rows' slews: with the 1 fF column so moved, signoff's arcs at typ gave 57.9 ps in ngspice for the rise slew of Q[1] at 150 ps and 1 fF, and the table 61.6 ps, 6.3% above it (in a run of the macro alone in the work tree of a19ff71), so that column is measured too.

| CLK to Q at 150 ps and 6 fF (ps) | bit's table | Q[0] and Q[7] | Q[1] to Q[6] |
|---|---|---|---|
| typ, rise | 282.8 | 313.9 | 314.5 |
| typ, fall | 281.0 | 311.6 | 311.5 |
| slow, rise | 427.1 | 474.0 | 474.9 |
| slow, fall | 425.1 | 473.4 | 473.3 |

The columns of the macro are from `cureg macro` in the work tree that became b0ed16f, and the wiring from its extraction. The `neighbours` bench (`cureg/study/neighbours.py`) writes 0x55, 0xAA, 0xFF, 0x00, 0xFF and 0x55 into the extracted macro at 150 ps and 6 fF and at 20 ps and 1 fF, so that every bit moves with its neighbours moving opposite, still and the same way, and our row `macro_neighbours` asks that every delay lies within 5% or 2 ps of its Q[i] table. In runs of the bench in the work tree that became b0ed16f the farthest delay was 0.9% below its table at typ and slow, in 255 and 405 core-seconds. The Verilog model holds the eight bits with one CLK to Q path for the whole bus, at the slowest bit's delay of each edge, and a setup, hold and width check for each bit. Before the tables were measured, the bit's tables were taken at the pin's load plus its wiring, and signoff's arcs found the macro 4 to 5% slower than those at slow in the 6-core CI run on 34e0b95 (Q[0] fall at 20 ps and 6 fF 383.9 ps in ngspice against 364.5 ps). With the measured tables, in a run of signoff's logic and arcs on the macro alone in the work tree of 9d09a83, every CLK to Q delay and slew at slow passed, the delays 1.1 to 2.3% above their tables (Q[0] fall there 384.0 ps against 376.3 ps), and so did every D capacitance (11.46 fF against 10.1 to 11.5 fF in ngspice).

The bit has no reset, so the Verilog models of the bit and the macro start with every bit unknown (x), as the slice's does. The `powerup` bench (`cureg/study/powerup.py`) powers the extracted macro up from zero with CLK and D held low and ISO pulled to VDDH through 1 kOhm, with both supplies ramping together, VDDH first and VDD first, each in 10 ns and in 10 us. It reads the word on Q 20 ns after the last ramp and the models' Q 1 ns after time zero in Icarus Verilog. Our row `powerup_model` asks that no bit of the word differs from a known starting level of either model. In runs of the bench in the work tree that became 00407e9 the macro powered up storing 0xFF in all six cases at typ and slow, and both models started at x, in 83 and 87 core-seconds.

The same runs give the energy of a write at the middle slew and load, which `cureg macro` prints beside eight times the bit's write energy from its Liberty. A write of 0x55 over 0xAA, or back, drew 2591.3 fJ at typ and 2256.9 fJ at slow, against 2404.3 and 2135.0 fJ (+7.8% and +5.7%), in the work tree that became b0ed16f. With D moved only 2 t-delta ahead of CLK, part of D's own energy fell in the write's window and the comparison gave +34% and +27%.

### Sign-off of the macro

cureg_reg8 is a listed cell of `signoff/cureg.toml` (`row = false`), with VDDH from the corner's `vddh`, `levels` on ISO and every CTRL[i], and every bit starting as the listed bit does. signoff's own sequence of vectors for the macro came to a 4.5 us transient a corner, so the macro runs a designed one of 10 vectors of 2 ns: 0x55, 0xAA and 0x55 again, so that every bit is written both ways while both neighbours take the other level. ISO is asserted over each CLK edge and released after the second and third writes, and CTRL is judged in the second step after ISO falls. CTRL follows QF about 3.2 t-delta after CLK, 2 ns at typ and 3.2 ns at slow. With ISO low over the CLK edges, CTRL was still moving at the end of the step in which Q moved at typ, and signoff found no CLK to Q delay to simulate there, while at slow, where CTRL had not yet started, it found them all. With ISO held over every edge (12 vectors, released after each write) it found them at both corners, in a run of logic and arcs on the macro alone in the work tree of 9d09a83. The 10 vectors keep ISO asserted through the second write, which shortens the later arcs' runs by 4 ns, and passed signoff's logic at both corners in 111 s in the work tree that became 6a60927. A step of 4 ns, tried in the work tree that became 3ab6306, failed the logic at slow, because CTRL was at 2.66 V, not 2.7 V, when judged 3.6 ns after CLK. With `vectors`, signoff simulates no setup or hold of the macro. The `macrohold` bench (`cureg/study/macrohold.py`) checks them on bit 7, farthest from the CLK pin, at the Liberty's values and short of them by 30% of their size or at least 0.05 t-delta, both senses, at both corners, and our row `macro_setup_hold` asks that none ends otherwise than the Liberty says. Its hold cases have D arrive at the stated setup with a 150 ps edge, one of the arrivals that the characterisation's hold search takes. In `signoff run signoff/cureg.toml` in the work tree of 3a20cf6 all eight cases ended as stated at both corners, in 63 core-seconds at typ and 95 at slow. The macro's netlist is extracted C-only, so bit 7 sees the same CLK edge as bit 0 there (pending row plan:test:macrohold-rc), and no bench checks the macro's CLK pulse widths (plan:test:macro-width).

In the CI run on 6 cores of caed1e3 the macro passed drc, lvs, pex, lef, original, logic, liberty and rebuilt at both corners, and every one of its 51 items of arcs at typ. Of the arcs at slow, only the energy of a Q write failed (negative in ngspice, -2133 to -953 fJ), and it stands on the pending list with its reason: with vectors, signoff reads a write's energy over the 2 ns step after CLK, and the up-shifter and CTRL move about 3.2 ns after CLK at slow. In the 6-core run on 34e0b95, before the macro's own tables and the present vectors, its D capacitance, its CLK to Q at slow and its delays at typ had failed or gone unsimulated as well.

`python -m cureg.study.macrosum` compares the summed figures with one ngspice run of the whole extracted macro at typ, with every bit storing 0 and D held, and fails beyond 10%. The make stage of the macro runs it.

| figure at typ | Liberty's sum | whole macro | error |
|---|---|---|---|
| CLK capacitance (fF) | 43.36 | 42.32 | -2.40% |
| leakage with every bit storing 0 (nW) | 25.24 | 24.89 | -1.40% |
| energy per CLK cycle with D held (fJ) | 284.05 | 280.27 | -1.33% |

The figures are from `python -m cureg.study.macrosum` in the work tree that became b0ed16f. Without the term for the bits' clock nets the summed energy per cycle was 10.4% below the run there (253.84 fJ), and 5.1% below it with Q on the half track and no shield, in the CI run on fc26348. The summed CLK capacitance was +0.96% off the run while the coupling between CLK and each D run counted once (in the work tree that became da901c9), and 20.3% below it without the wiring term. The first run of the comparison also found the bits' leakage 11.5% low in the Liberty, because the characteriser's window integral left out the part of each window between its ends and the nearest samples. The integral now interpolates at both ends, and every cell was characterised again.

## Routed block

`flow/cfgblk/` is an OpenROAD-flow-scripts design on the ihp-sg13g2 platform, a small serial configuration port built from the kit's cells and ours. `make block` runs the flow's own Makefile with every result, log, report and object under `build/block/`, and prints the block's area, its worst slack and the flow's wall time and core-minutes. signoff's routed check takes the final database and GDS, finds every row cell in it as now drawn, and runs the kit's DRC and LVS on it.

| port | direction | function |
|---|---|---|
| SCK | in | shift clock, SDI is sampled on its rising edge |
| SDI | in | serial data, most significant bit first |
| SDO | out | last bit of the shift register, for a daisy chain |
| LOAD | in | write strobe, active high, through the t-delta filter |
| RST_N | in | asynchronous reset of both registers, active low |
| CFG[7:0] | out | holding register |
| PARITY | out | parity of the word last written, from a cureg_tff_1 |

An 8-bit shift register of kit flops is loaded through SCK and SDI. LOAD drives a cureg_tdly_1 and input B of a cureg_celem_1, whose A input, the faster of the two, takes the delayed copy. The C-element output changes only after LOAD has held its new level for t-delta, so a LOAD pulse shorter than t-delta never writes. A kit inverter turns that output into the rising strobe that writes the shift register into the holding register. The holding register is made of kit flops until the register macro takes its place. The same strobe writes the parity of the word into a cureg_tff_1, whose Q is the PARITY port, so the host can check that a write has landed. The slice has no reset, so PARITY is unknown until the first write. The flow reads its Liberty like that of the other cells, so its D setup and the PARITY output are timed.

While LOAD and its delayed copy differ, the C-element output floats and keeps its charge, for t-delta after a clean edge and for the pulse width and t-delta after a short pulse. The kit's keeper sg13g2_sighold was tried on that node and left out, because the C-element could not overturn it in time. In runs of the filter bench with the keeper (`signoff sim` at typ and slow, in the work tree on d564608), a 1.2 t-delta pulse moved the strobe by no more than 4.5% of VDD. In ngspice runs of copies of those decks with wider pulses, pulses got through only from 1.3 t-delta (high) and 1.6 t-delta (low).

The filter bench (`benches/filter.sp`) runs the extracted delay element and C-element with the kit's inverter at typ and slow. It measures t-delta first and then applies LOAD pulses of 0.9 and 1.2 times it, high from an idle low and low from a held high. Our spec rows `filter_blocks` and `filter_passes` ask that a 0.9 t-delta pulse moves the strobe by at most 10% of VDD and a 1.2 t-delta pulse by at least 90%.

`tests/test_block.py` runs the routed netlist in Icarus Verilog 13 with our characterised models and the kit's. A clean LOAD and a 1.2 t-delta pulse write the new word, and PARITY follows it. After a 0.9 t-delta pulse the register reads xx and not the old word, because the C-element's model drives z while its inputs differ. That case is a listed miss. Icarus also treats the delay element's specify delay as inertial, so a short pulse dies inside the element there, while in the circuit it leaves the element late and the C-element blocks it. Only the filter bench shows the second case.

The SDC times SCK at 50 ns and LOAD as a clock of the same period that rises half a period after SCK, which is the spacing the port's protocol asks for. OpenSTA carries no clock through the C-element's three-state arcs, so the strobe is a generated clock on the C-element output. Its source latency is stated as 0 to 2.0 ns. After each flow run, `python -m cureg.study.strobe` takes the filter's delay from OpenSTA on the routed netlist with its parasitics, and the block stage fails unless the stated latency spans it. The flow reads the kit's slow Liberty and ours, so the final timing report is at the slow corner.

## Using the cells in a flow design

A flow design takes our cells through the flow's own variables, as `flow/cfgblk/config.mk` does:

| variable | value |
|---|---|
| ADDITIONAL_LEFS | `lef/cureg_*.lef` |
| LIB_FILES | the kit's Liberty and `lib/cureg_slow.lib` (or `cureg_typ.lib`), because synthesis and timing read LIB_FILES alone |
| ADDITIONAL_LIBS | the same Liberty, which the flow reads only to black-box our cells under the slang front end |
| ADDITIONAL_GDS | `build/gds/cureg_*.gds`, written by `make views` |
| DONT_USE_CELLS | every cureg cell, added to the platform's list |
| TAPCELL_TCL | a script that calls `tapcell -tapcell_master cureg_tap_1` |
| DONT_BUFFER_PORTS | 1 |

Our cells are instantiated in the RTL by name, as the kit's cells would be. They are listed in DONT_USE_CELLS so that synthesis never maps logic into them and the resizer never picks them. cureg_tdly_1 has the function of a buffer, and a flow that may use it would pick it to fix hold or fanout. Instances whose delay or load matters should also be marked dont_touch before the floorplan (`flow/cfgblk/preserve.tcl`), so that the resizer neither resizes them nor buffers their nets. The flow's global_connect skips a dont_touch instance, so the supply pins must be connected first.

cureg_tap_1 is a one-site tap slice of class CORE WELLTAP, which the flow's tap step places at the distance given. cfgblk places them 50 um apart in each row, so that the 41.76 um TFF slice fits between two of them. Every cureg and kit row cell ties its own wells under the rails, so the taps are not needed for latch-up in a row of our cells and the kit's.

The flow buffers ports unless DONT_BUFFER_PORTS is set. The register macro's ISO and CTRL ports swing to 3.3 V, and a 1.2 V kit buffer on one of them would undo isolation. cfgblk sets it now.

The flow's own `make lvs` fails as installed, so it is not used. The block's DRC and LVS are signoff's routed check. Its timing comes from the flow's final report, and antennas from the flow's own check after routing. Neither is judged by signoff, and metal density is not checked.

## CI time

Each run prints the wall time of the install, of every `make test` stage and of the whole run, `cureg char` and `cureg macro` print the core-minutes of their ngspice runs, and the block stage prints those of the flow. The workers of `cureg char`, of the macro's own runs and of the unit tests' pytest-xdist are counted from the CPUs that the process may run on, so `taskset` limits them. Two runs of 4ea1594 on fresh clones started side by side, pinned with `taskset -c 2-7` and `taskset -c 0,1`, so each slowed the other until the 6-core run ended, and a run of 759054e, before the setup and hold tables, had all eight cores to itself:

| stage | 6 cores, 4ea1594 | 2 cores, 4ea1594 | 8 cores, 759054e |
|---|---|---|---|
| install | 20 s | 22 s | 27 s |
| views (leaf solve and drawing of five cells, the up-shifter in two parts, the TFF slice and the bit) | 58 s | 55 s | 77 s |
| extract, our seven cells and sg13g2_dfrbp_1 | 2 s | 4 s | 3 s |
| char, two corners of six cells | 623 s | 1651 s | 446 s |
| macro (`cureg macro` with its CLK to Q runs, its extraction and the whole-macro comparison) | 135 s | 379 s | 207 s |
| block (the flow and the strobe latency check) | 52 s | 67 s | 59 s |
| unit tests | 135 s | 133 s | 138 s |
| signoff run | 1548 s | 3416 s | 1251 s |
| whole run | 2573 s | 5727 s | 2208 s |

All three runs ended SIGNOFF OPEN. In the two-core run the characterisation took 53.0 core-minutes (the TFF 8.49 and 10.76 at typ and slow, the bit 12.15 and 18.08), against 49.2 in a two-core run of 8342277 before each hold took five arriving slews, and the macro's twelve CLK to Q runs 12.0. Its signoff stage ran the arcs (3362 s) and the spec rows (3048 s) side by side. The window bench, which pairs every arriving D slew with every leaving one in 1008 runs a corner, took 44.6 core-minutes of the spec rows (1157 and 1519 core-seconds at typ and slow), where one slew for both edges took 7.0 (198 and 221 core-seconds in runs of the bench alone in the work tree of b72f681). The macro's two decks of arcs, one ngspice process a corner, are the longest single runs in signoff, and every arc transient of the macro replays the designed vectors from power-up on its 744 devices.

The routed block in these runs has 1176 um2 of cells at 50% utilisation of the core and a worst setup slack of about 14 ns at the slow corner, from the flow's final report. The budgets of the plan are 40 minutes on 8 cores and 60 minutes on two, and the pending rows plan:ci:two-core and plan:ci:macro-resim hold what the runs over them took.
