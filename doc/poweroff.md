# Power-off isolation of the control line

## Design

In cureg_bit_1 the TFF's QF drives the A input of cureg_lsup_1 at 1.2 V, the shifter's X drives the A input of cureg_isoclamp_1 at 3.3 V, and the clamp's Y is the bit's CTRL output. ISO comes from the always-on VDDH domain and isolates CTRL when it is high. Before VDD is switched off, ISO is asserted with VDD still up. VDD then falls to zero and later returns while ISO stays high. The bit is written again once VDD is back, and ISO is released only after that write, so CTRL then shows the new level and never the level that the bit powered up in.

Both stages of the clamp are NOR gates that take ISO, so a high ISO cuts both pull-up paths and turns on both pull-downs on ISO. CTRL is then held low by its own NMOS on ISO, whatever X does while VDD moves or while the bit is written.

With VDD at zero the TFF holds nothing, and the bit is kept in the shifter's latch alone, because both pull-downs of the shifter are off. The node that is low floats between two off devices. It settles at 0.49 V at typ and 0.67 V at slow in the DC runs below. X is the latch node and drives no inverter, because an HV inverter on that node would conduct with its input at such a level. In the clamp X drives one NMOS and one PMOS, and that PMOS is in series with the PMOS on ISO, which is off.

The TFF has no reset, and the level that it powers up in depends on what its nodes kept through the off interval. In the runs below, bits that stored 0 came back storing 1 at typ after the fast ramps and at slow after both ramps, and every other bit came back with its stored level.

## Bench

The bench is a signoff command bench, `python -m cureg.study.poweroff`, with cell cureg_bit_1. It runs once a corner on the extracted cureg_bit_1 and prints these figures:

| figure | meaning | row |
|---|---|---|
| ctrl_max_v | highest CTRL while ISO is high, over both stored bits, from the first write with VDD up, through both VDD ramps and the write once VDD is back | poweroff_clamp, at most 0.3 V |
| iddh_per_bit_na | VDDH current of one bit with VDD at zero and ISO high, the greater of the two latch states | poweroff_current, at most 100 nA |
| cost_core_s | CPU time of the bench and its ngspice runs | |

Report lines start with `* ` and give every window, the level of Q once VDD is back, CTRL after the release, both latch states and sg13g2_LevelUp in the same conditions. Both limits are read from signoff/cureg.limits.toml. The command exits non-zero when a run fails, when a figure is missing or cannot be read, when a run does not show the stored bit or the latch state that it was set up for, and when CTRL does not follow D after the release.

### Control line

Each deck holds two bits side by side, one for each stored level, on one VDD, CLK and ISO, with 5 fF on each CTRL. D and CLK are driven at their logic level times VDD, so they fall and return with VDD as their drivers in the VDD domain would. Each bit is first written at its stored level by a CLK pulse at 1 ns. The ramp decks read Q at 10 ns, and the edge deck reads CTRL just before ISO rises, and both must show the stored level within 10 % of their rail.

| deck | stimulus | windows | largest step |
|---|---|---|---|
| edge | VDD up, ISO rises from 10 ns in 1 ns | 10 ns from ISO reaching VDDH | 0.1 ns |
| fast | ISO high from the start, VDD falls at 20 ns in 10 ns, stays at zero for 10 us, returns in 10 ns | held, fall, off, rise, and after, which lasts the 100 ns until ISO falls | 100 ns |
| slow | the same with ramps of 10 us | the same | 100 ns |

In the ramp decks D takes the other level 20 ns after VDD is back and CLK rises 3 ns later for 5 ns. ISO falls in 1 ns, 100 ns after VDD is back. From 5 ns after ISO is low and for 5 ns, CTRL must stay within 10 % of VDDH of the level of D, which itself must be within 10 % of VDD of a rail. Because D takes the level opposite to the one stored before VDD fell, each deck writes at least one bit against the level that it powered up in (see the results).

The largest step is 0.1 ns in the edge deck and 100 ns in the ramp decks, so the 10 us off interval costs little. Wherever X flips under a high ISO, in a write or as the TFF powers up in the other level, CTRL peaks by tens to hundreds of microvolts for about a nanosecond. With ngspice's default tolerances (chgtol of 1e-14 C and trtol of 7) such a flip does not cut the step, and the slow ramps at slow then read 0.4 uV for a flip that moves CTRL by 26 uV. Every deck therefore sets chgtol=1e-16 and trtol=1, neither of which is enough alone. They read the peaks within 5 % of a fine step on the extracted bit:

| peak of CTRL | bench, typ / slow | fine step, typ / slow |
|---|---|---|
| end of the ISO edge, edge deck (mV) | 6.33 / 9.34 | 6.37 / 9.34, 1 ps |
| ISO at half VDDH to CTRL of stored 1 at 10 % of VDDH, edge deck (ns) | 0.133 / 0.234 | 0.132 / 0.234, 1 ps |
| greatest write under ISO, fast ramps with 100 ns at zero (uV) | 204 / 108 | 209 / 108, 2 ps |
| flip as VDD returns, fast ramps (uV) | 117 / 108 | 112 / 105, corners 40 ps (typ) and 10 ps (slow) apart over the rise |
| flip as VDD returns, slow ramps (uV) | no flip / 26.5 | no flip / 26.2, corners 20 ps apart around the flip |

The edge deck is reported and not judged, because its CTRL still carries the clamp's own ISO to Y delay. CTRL of stored 1 falls to 10 % of VDDH 0.13 ns (typ) and 0.23 ns (slow) after ISO crosses half VDDH, which is the clamp's ISO to Y delay of its Liberty. Judged from the moment ISO reaches VDDH, CTRL depends on the ISO edge, as these runs of the earlier edge deck on the extracted shifter and clamp show:

| ISO edge (ns) | CTRL at typ (mV) | CTRL at slow (mV) |
|---|---|---|
| 0.2 | 587 | 1364 |
| 0.5 | 14.1 | 71.4 |
| 1 | 6.3 | 9.3 |
| 2 | 3.1 | 4.3 |

The isolation sequence therefore waits for CTRL before VDD falls. The ramp decks hold ISO high for 20 ns before the VDD ramp, far longer than the ISO to Y delay at either corner, and the macro's datasheet will state the least time between ISO and the VDD ramp.

### VDDH current

The current comes from DC operating points with VDD, D and CLK at zero and ISO at VDDH. A transient of some microseconds leaves the floating node short of its DC level and reads picoamps, while the DC current of a latch node that drives an HV inverter is microamps. Each bit is set into each state with `.nodeset` on the shifter's latch, and its VDDH pin, which feeds both the shifter and the clamp, has a source of its own. In the flat extracted bit the latch nets are x and xlsup_xb, and in a bit that instantiates cureg_lsup_1 they are X and the instance's xb. A netlist with neither stops the bench. A state is confirmed when the node meant to be high is within 10 % of VDDH and the node meant to be low is below half of VDDH. An operating point outside its state stops the bench. State 1 is X high and XB low, and lvld high and lvld_n low in sg13g2_LevelUp. The current into ISO is a gate current shared by every bit and is not counted. In the shifter and clamp runs, the currents did not move when gmin was set from 1e-15 to 1e-10 S.

In the ramp decks sg13g2_LevelUp runs beside each bit, with its output o unclamped and 5 fF on it, and its highest output in the windows is reported. Its A is held at 0 for a stored 0 and follows VDD through a unity-gain source for a stored 1, as QF of an unpowered TFF does. In a deck of its own sg13g2_LevelUp is run with vdd and i at zero, iovdd at VDDH and its o driving the extracted cureg_isoclamp_1 with ISO high. `signoff extract` does not extract the kit's IO cells, so its netlist is the kit's SPICE netlist sg13g2_io.spi and not an extracted one.

## Results

The figures of the bit are from `python -m cureg.study.poweroff --corner typ --workers 3` and `--corner slow` in the work tree on a8e2703 with this bench changed, on build/extracted/cureg_bit_1.spice as extracted in that work tree. `signoff sim` of a copy of signoff/cureg.toml with this bench on cell cureg_bit_1 printed the same ctrl_max_v and iddh_per_bit_na. The sg13g2_LevelUp rows and the edge deck's figures are report lines of the same runs.

| figure | typ | slow |
|---|---|---|
| ctrl_max_v (uV) | 204 | 108 |
| where | slow ramps, stored 0, write once VDD is back | fast ramps, stored 0, as the bit powers up storing 1 |
| CTRL at the end of the ISO edge, edge deck, not judged (mV) | 6.33 | 9.34 |
| CTRL of stored 1 at 10 % of VDDH after ISO at half VDDH (ns) | 0.133 | 0.234 |
| Q once VDD is back, fast ramps, stored 0 / stored 1 | 1 / 1 | 1 / 1 |
| Q once VDD is back, slow ramps, stored 0 / stored 1 | 0 / 1 | 1 / 1 |
| CTRL after the write and release, D 1 / D 0 (V) | 3.300 / 0.000 | 3.000 / 0.000 |
| iddh_per_bit_na, X high (nA) | 0.000349 | 0.0403 |
| iddh_per_bit_na, X low (nA) | 0.000362 | 0.0456 |
| floating node of cureg_lsup_1 (V) | 0.488 | 0.673 |
| sg13g2_LevelUp with the clamp, lvld high (nA) | 11617 | 32207 |
| sg13g2_LevelUp with the clamp, lvld low (nA) | 0.00124 | 0.112 |
| floating node of sg13g2_LevelUp (V) | 0.728 | 0.974 |
| sg13g2_LevelUp's output o, unclamped, in the ramp decks, stored 0 / stored 1 (V) | 0.000 / 3.300 | 0.000 / 3.000 |
| cost (core-seconds) | 18.2 | 16.1 |

Both rows hold at both corners. CTRL is highest where X flips under a high ISO, in a write or as the bit powers up in the other level, and stays more than three orders of magnitude below the row. The bench costs about twice the shifter and clamp bench below, because every step also solves the TFF. cureg_lsup_1 stays more than three orders of magnitude inside the current row at slow, while sg13g2_LevelUp with lvld high draws 116 (typ) and 322 (slow) times the row's 100 nA, because lvld_n floats at 0.73 V and 0.97 V and its output inverter conducts.

The figures below are the earlier runs of this bench on the shifter and clamp alone, before it moved onto the bit. They are from `signoff sim signoff/cureg.toml poweroff --corner typ` and `--corner slow` in the work tree on 693b996 with that bench added, on the extracted cureg_lsup_1 and cureg_isoclamp_1 of that commit. QF was then a source at the stored level, and no write or release was run.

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

The off interval of the ramp decks is 10 us, far short of the time that the floating node takes to reach its DC level. The clamp holds CTRL through its ISO devices alone, and the DC runs cover the floating node's level.
