# Toggle rate of cureg_lsup_1

## Design

In the register bit, QF of cureg_tff_1 drives A of the up-shifter cureg_lsup_1, and X of the shifter drives A of the isolation clamp cureg_isoclamp_1. X is the latch node of the cross-coupled pair itself, with no output inverter. The toggle rate is the highest input rate at which X still swings through 10 % and 90 % of VDDH in every period. The row lsup_rate holds it to at least 100 MHz at every corner.

The rate bench is a signoff command bench, `python -m cureg.study.rate`. It runs once a corner on the extracted shifter and clamp and prints these figures:

| figure | meaning |
|---|---|
| lsup_mhz | toggle rate of cureg_lsup_1, judged by the row lsup_rate |
| lsup_x_least_v | least voltage of X after either edge of A at 50 MHz, judged by our row lsup_x_least |
| cost_core_s | CPU time of the bench and its ngspice runs |

The same bench measures the kit's level shifter sg13g2_LevelUp under the same load and prints its rate as a report line, `* levelup_mhz N, kit SPICE netlist, not extracted`. signoff extract does not extract the kit's IO cells, so sg13g2_LevelUp is always simulated from its SPICE netlist in libs.ref/sg13g2_io/spice/sg13g2_io.spi. `--cell levelup` measures it alone and prints `levelup_mhz = N` and `levelup_x_least_v = V`, and `--cell lsup` measures our shifter alone.

The command exits non-zero when a run fails, when a waveform file is missing or cannot be read, when the low bound of the search fails or the high bound passes, and when the result is still at a bound.

## Stimulus and load

| item | setting |
|---|---|
| A | square wave from 0 to VDD, half high and half low, linear ramps of 125 ps from rail to rail (100 ps from 10 to 90 %) |
| X | one cureg_isoclamp_1 on its A input, ISO at 0, VDDH at vddh, Y open |
| supplies | VDD and VDDH of the corner, 1.2 V and 3.3 V at typ, 1.08 V and 3.0 V at slow |
| time step | at most 1/200 of the input period, and 8 ps in the 50 MHz run |
| run | 16 input periods, ending halfway through the next high half of A |

The ramp follows QF of the TFF. In an exploratory run of the extracted cureg_tff_1 driving the extracted shifter and clamp, QF took 141 ps rising and 118 ps falling from 10 to 90 % at typ, and 199 ps and 176 ps at slow. The bench uses a fixed ramp so that its figure belongs to the shifter alone.

## Pass rule

An input period runs from one rising crossing of A through VDD/2 to the next. X counts as high once it has risen through 90 % of VDDH and as low once it has fallen through 10 %, so a swing that stops short of either level is no change at all. The first 12 periods settle and are not judged. In each of the 4 periods after them, X must change to high exactly once and to low exactly once. A period with no change, or with a second one, fails the rate.

X may lag A by more than half a period. Only the swing is judged, because the clamp and the control line follow X whatever its delay.

Near the limit the swing of X grows for about ten periods before it repeats. At 1730 MHz on the schematic at typ, the peak of X was 82.5 % of VDDH in the first period, 89.9 % in the tenth and 90.1 % from the thirteenth on. We therefore leave out 12 periods. Leaving out 20 gave the same results for cureg_lsup_1 on its schematic at typ, and on the extracted netlists for cureg_lsup_1 at typ and slow and sg13g2_LevelUp at typ, there with time steps of at most 1/100 of the period.

## Search

The rate is found by bisection in frequency on a log scale, with 10 steps between 10 MHz and 2500 MHz. The low bound must pass and the high bound must fail, and each of them is run first. The result is the highest rate that passed. The rate above it that failed is 0.54 % higher, which is the resolution of the figure. If every step fails or every step passes, the rate is still at a bound and the bench fails. The high bound keeps a flat part of 75 ps in every half period of A.

Every rate is one ngspice run with one thread, in its own folder. Given two or more workers, the two cells run side by side, and given four, the two bounds of each cell run in parallel as well. A corner always takes 12 runs a cell and one run for the estimate below, whatever the number of workers.

We ran the searches with time steps of at most 1/100, 1/200 and 1/400 of the period on the extracted netlists. With 1/200 and 1/400, both cells gave the same result at typ and slow. With 1/100, three of the four results moved by one step of the search.

## Cross-check against delay and slew

After the search, the bench runs a 50 MHz square and reads the delay from A at VDD/2 to X at VDDH/2 and the slew of X from 10 to 90 %, each on both edges. It prints 1 / (2 (delay + slew)), taken from the worse edge of each, and its ratio to the rate. Because the rule lets X lag, part of the delay is hidden, so the rate lies above this estimate. The more the slew dominates, the closer the ratio comes to 2.

The unit test `test_rate_against_delay_and_slew_at_typ` runs the extracted cureg_lsup_1 at typ and requires the rate to pass at 1.2 times the estimate and fail at 1.95 times it. The band keeps out a ratio of 2. The ratio was 1.84 with the first shifter, on the schematic and on the extracted netlist alike. With the long input NMOS below it is 1.95 (1344.7 against 688.1 MHz), so the rate passes at 1.95 times the estimate and the test fails. It stays in the unit tests as a listed miss (plan:test:rate-band), beside a test of the lower bound alone, which passes.

## Undershoot of X

As A rises, AN falls and turns off MN2, the pull-down on X. Through MN2's gate to drain capacitance and the wiring between X and AN it pulls X below VSS, and MN2's drain junction is then forward biased. The usual absolute limit on a node is 0.3 V below the lower rail, and the junction conducts more readily at 125 C, so our row lsup_x_least holds X at -0.3 V or above at both corners.

The 50 MHz run of the cross-check also gives X's least voltage from each crossing of A through VDD/2 to the next, after the rising and after the falling edge of A, and the bench prints the lesser as lsup_x_least_v. That run takes steps of at most 8 ps, which read within 1 mV of 1 ps steps on the extracted shifter at both corners (steps of 2 and 10 ps stop ngspice with 'timestep too small' at a corner of A). `tests/test_rate.py` compares the figure at typ with ngspice's own minimum over each half period in a deck of 2 ps steps, within 10 mV, and keeps the case `tests/cases/lsup_before.sp`, the shifter as it was first sized, which misses the row at both corners.

The first shifter had an input inverter of 0.75/0.13 um PMOS and 0.50/0.13 um NMOS, and its X fell to -0.42 V at typ and -0.38 V at slow. Narrower pull-downs barely help: on the schematic, 1.2 um gave -0.39 V at typ and more than doubled the delay of X at slow. A slow fall of AN does help: MN2 then turns off once XB has fallen and MP2 already pulls X up. The input NMOS is now 0.30/0.70 um. That costs one site in the LV part and adds 1.9 fF to A (11.9 fF in the typ Liberty), and the rising delay of X at 50 MHz went from 396 to 363 ps at typ.

| input NMOS | X least, typ | X least, slow | LV part | drawn outline |
|---|---|---|---|---|
| 0.50/0.13 um, first | -0.423 V | -0.377 V | 3 sites | 53.98 um2 |
| 0.30/0.70 um, now | -0.123 V | -0.148 V | 4 sites | 56.18 um2 |

The first row is from the rate bench's 50 MHz run on the extracted netlist of 201838b's layout, the second from `python -m cureg.study.rate` on the extracted netlists of the work tree that became a925c7a. Schematic runs with 2 ps steps gave -0.42 and -0.38 V for the first NMOS, and -0.24, -0.18, -0.13 and -0.09 V at typ for lengths of 0.5, 0.6, 0.7 and 0.8 um at 0.30 um width. 0.8 um takes a second site.

## Results

The figures below are the first shifter's, with its 0.50/0.13 um input NMOS, from `python -m cureg.study.rate --corner typ` and `--corner slow` with `--workers 2`. The extracted rows use the netlists in build/extracted of the first drawn layouts (commit 693b996). The schematic rows use the schematics in cells/lsup and cells/iso with each device line's M changed to X, given through `--netlist` and `--load`. `signoff sim` on a copy of signoff/cureg.toml with the bench below gave the same extracted figures, lsup_mhz = 1233.6 at typ and 475.0 at slow.

| cell | netlist | typ (MHz) | slow (MHz) | ratio to 1 / (2 (delay + slew)), typ / slow |
|---|---|---|---|---|
| cureg_lsup_1 | extracted | 1233.6 | 475.0 | 1.84 / 1.73 |
| cureg_lsup_1 | schematic | 1732.6 | 707.9 | 1.84 / 1.73 |
| sg13g2_LevelUp | kit SPICE netlist, extracted clamp | 854.9 | 370.7 | 1.39 / 1.18 |
| sg13g2_LevelUp | kit SPICE netlist, schematic clamp | 854.9 | 370.7 | 1.38 / 1.17 |

Delay and slew of X at 50 MHz on the extracted netlists, in ps:

| cell | corner | delay rising | delay falling | slew rising | slew falling |
|---|---|---|---|---|---|
| cureg_lsup_1 | typ | 407.8 | 246.7 | 339.3 | 339.3 |
| cureg_lsup_1 | slow | 889.9 | 638.5 | 605.8 | 935.0 |
| sg13g2_LevelUp | typ | 488.5 | 603.7 | 209.7 | 192.9 |
| sg13g2_LevelUp | slow | 1241.5 | 1164.9 | 347.7 | 283.9 |

cureg_lsup_1 meets the row by a factor of 12 at typ and 4.7 at slow. The drawn cell reaches 71 % of the rate of its schematic at typ and 67 % at slow. sg13g2_LevelUp is slower than our shifter because its latch node also drives the gates of its HV output inverter, which is 5.8 um wide in all.

With the extracted netlists, X fell to -0.48 V at typ and -0.38 V at slow just after the rising edges of A, read at those steps (-0.42 V at typ with 8 ps steps, see Undershoot of X).

### The shifter with its long input NMOS

With the input NMOS at 0.30/0.70 um, `python -m cureg.study.rate --corner typ` and `--corner slow` with `--workers 2` on the extracted netlists of the work tree that became a925c7a gave these, with the 50 MHz run at 8 ps steps:

| cell | typ (MHz) | slow (MHz) | ratio to 1 / (2 (delay + slew)), typ / slow |
|---|---|---|---|
| cureg_lsup_1 | 1344.7 | 493.3 | 1.95 / 1.78 |
| sg13g2_LevelUp | 854.9 | 370.7 | 1.31 / 1.17 |

| cell | corner | delay rising | delay falling | slew rising | slew falling |
|---|---|---|---|---|---|
| cureg_lsup_1 | typ | 362.9 | 268.7 | 309.3 | 363.8 |
| cureg_lsup_1 | slow | 819.3 | 707.8 | 585.3 | 982.3 |
| sg13g2_LevelUp | typ | 522.0 | 600.9 | 159.7 | 164.3 |
| sg13g2_LevelUp | slow | 1277.6 | 1198.0 | 305.9 | 250.5 |

X of cureg_lsup_1 falls to -0.123 V at typ and -0.148 V at slow. The output of sg13g2_LevelUp, which an inverter drives, dips to -0.023 V and -0.015 V.

## Cost

The bench took 41.7 core-seconds at typ and 40.6 at slow on the extracted netlists, and about 35 on the schematics, for both cells and all 26 runs. A run of 16 periods costs about 1.5 core-seconds.

## Bench entry

    [[bench]]
    name = "rate"
    cell = "cureg_lsup_1"
    command = "python -m cureg.study.rate"
