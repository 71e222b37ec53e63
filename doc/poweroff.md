# Power-off isolation of the control line

## Design

In a register bit the TFF's QF drives the A input of cureg_lsup_1 at 1.2 V, the shifter's X drives the A input of cureg_isoclamp_1 at 3.3 V, and the clamp's Y is the control line. ISO comes from the always-on VDDH domain and isolates the line when it is high. Before VDD is switched off, ISO is asserted with VDD still up. VDD then falls to zero and later returns while ISO stays high. Writing the bit again and releasing ISO belong to the register bit's bench.

Both stages of the clamp are NOR gates that take ISO, so a high ISO cuts both pull-up paths and turns on both pull-downs on ISO. The line is then held low by its own NMOS on ISO, whatever X does while VDD moves.

With VDD at zero, both pull-downs of the shifter are off and its pair holds the bit alone. The node that is low floats between two off devices. It settles at 0.49 V at typ and 0.67 V at slow in the DC runs below. X is the latch node and drives no inverter, because an HV inverter on that node would conduct with its input at such a level. In the clamp X drives one NMOS and one PMOS, and that PMOS is in series with the PMOS on ISO, which is off.

## Bench

The bench is a signoff command bench, `python -m cureg.study.poweroff`, with cell cureg_lsup_1. It runs once a corner on the extracted cureg_lsup_1 and cureg_isoclamp_1 and prints these figures:

| figure | meaning | row |
|---|---|---|
| ctrl_max_v | highest line voltage while ISO is high, over both stored bits, from 10 ns before VDD falls, during both VDD ramps and after them | poweroff_clamp, at most 0.3 V |
| iddh_per_bit_na | VDDH current of one shifter and one clamp with VDD at zero and ISO high, the greater of the two latch states | poweroff_current, at most 100 nA |
| cost_core_s | CPU time of the bench and its ngspice runs | |

Report lines start with `* ` and give every window, both latch states and sg13g2_LevelUp in the same conditions. The command exits non-zero when a run fails, when a figure is missing or cannot be read, and when a run does not show the stored bit or the latch state that it was set up for. Both limits are read from signoff/cureg.limits.toml.

### Control line

Each deck holds two shifter and clamp pairs side by side, one for each stored bit, on one VDD and one ISO. A stored 0 holds A at zero. A stored 1 drives A from VDD through a unity-gain source, because QF of an unpowered TFF falls with its own supply. The line carries 5 fF.

| deck | stimulus | windows | largest step |
|---|---|---|---|
| edge | VDD up, ISO rises from 2 ns in 1 ns | 10 ns from ISO reaching VDDH | 2 ps |
| fast | ISO high, VDD falls at 10 ns in 10 ns, stays at zero for 10 us, returns in 10 ns | held, fall, off, rise, and 100 ns after | 1 ns |
| slow | the same with ramps of 10 us | the same | 1 us |

The figure is the highest line voltage over all windows of the two ramp decks. The edge deck is reported and not judged. It first checks that the line carries the stored bit before ISO rises, within 10 % of VDDH of its rail, and the ramp decks check X in the same way while VDD is still up.

The ISO edge has a deck of its own because the line's peak comes right at its end, where ISO couples into the line. With a 1 ns step that peak reads 3.8 mV at typ against 6.3 mV at a 1 ps step, and a 2 ps step reads it within 1 % of the 1 ps step. In the ramp decks the line stays below 1 uV in every window, at their own step and at a 2 ps step with the off interval cut to 100 ns.

The edge deck shows why VDD may fall only once the line has settled. The line of stored 1 falls to 10 % of VDDH 0.13 ns (typ) and 0.23 ns (slow) after ISO crosses half VDDH, which is the clamp's ISO to Y delay of its Liberty. Judged from the moment ISO reaches VDDH, the line depends on the ISO edge, as these runs of the edge deck on the extracted cells show:

| ISO edge (ns) | line at typ (mV) | line at slow (mV) |
|---|---|---|
| 0.2 | 587 | 1364 |
| 0.5 | 14.1 | 71.4 |
| 1 | 6.3 | 9.3 |
| 2 | 3.1 | 4.3 |

The isolation sequence therefore waits for the line before VDD falls. The ramp decks hold ISO high for 10 ns before the VDD ramp, far longer than the ISO to Y delay at either corner, and the macro's datasheet will state the least time between ISO and the VDD ramp.

### VDDH current

The current comes from DC operating points with VDD and A at zero and ISO at VDDH. A transient of some microseconds leaves the floating node short of its DC level and reads picoamps, while the DC current of a latch node that drives an HV inverter is microamps. Each latch is set into each state with `.nodeset`, and its VDDH and its clamp's VDDH have sources of their own. A state is confirmed when the node meant to be high is within 10 % of VDDH and the node meant to be low is below half of VDDH. An operating point outside its state stops the bench. State 1 is X high and XB low in cureg_lsup_1, and lvld high and lvld_n low in sg13g2_LevelUp. The current into ISO is a gate current shared by every bit and is not counted. The currents do not move when gmin is set from 1e-15 to 1e-10 S.

In the ramp decks sg13g2_LevelUp runs beside each shifter on the same A, with its output o unclamped and 5 fF on it, and its highest output in the windows is reported. In the operating points, sg13g2_LevelUp is run in the same deck with vdd and i at zero, iovdd at VDDH and its o driving a cureg_isoclamp_1 with ISO high. `signoff extract` does not extract the kit's IO cells, so its netlist is the kit's SPICE netlist sg13g2_io.spi and not an extracted one.

## Results

The figures are from `signoff sim signoff/cureg.toml poweroff --corner typ` and `--corner slow` in the work tree on 693b996 with this bench added, on the extracted cureg_lsup_1 and cureg_isoclamp_1 of that commit. The sg13g2_LevelUp rows and the edge deck's figures are report lines of the same runs.

| figure | typ | slow |
|---|---|---|
| ctrl_max_v (uV) | 0.16 | 0.61 |
| where | fast ramps, stored 0, VDD rising | fast ramps, stored 0, VDD rising |
| line at the end of the ISO edge, edge deck, not judged (mV) | 6.29 | 9.26 |
| line of stored 1 at 10 % of VDDH after ISO at half VDDH (ns) | 0.132 | 0.234 |
| iddh_per_bit_na, X high (nA) | 0.000349 | 0.0403 |
| iddh_per_bit_na, X low (nA) | 0.000362 | 0.0456 |
| floating node of cureg_lsup_1 (V) | 0.488 | 0.672 |
| sg13g2_LevelUp with the clamp, lvld high (nA) | 11617 | 32207 |
| sg13g2_LevelUp with the clamp, lvld low (nA) | 0.00124 | 0.112 |
| floating node of sg13g2_LevelUp (V) | 0.728 | 0.974 |
| sg13g2_LevelUp's output o, unclamped, in the ramp decks, stored 0 / stored 1 (V) | 0.000 / 3.300 | 0.000 / 3.000 |
| cost (core-seconds) | 8.6 | 7.7 |

Both rows hold at both corners. With lvld high, lvld_n of sg13g2_LevelUp floats at 0.73 V (typ) and 0.97 V (slow) and its output inverter conducts, which gives 116 and 322 times the row's 100 nA. cureg_lsup_1 stays more than three orders of magnitude inside the row at slow.

The off interval of the ramp decks is 10 us, far short of the time that the floating node takes to reach its DC level. The clamp holds the line through its ISO devices alone, and the DC runs cover the floating node's level.
