# Pulse immunity of cureg_tff_1

## Design

The pulses bench applies D and CLK pulses shorter and longer than t-delta to the extracted cureg_tff_1 and, in the same runs, to the kit's sg13g2_dfrbp_1 with RESET_B held high. A TFF latch only takes a new value once its hold node and delayed hold node agree, so a pulse shorter than t-delta must never reach QF (temporal flip-flop thesis, Ch. IV.B). The kit flip-flop has no such filter. It must be upset by the same pulses, which shows that the bench can fail.

The bench is a signoff command bench, `python -m cureg.study.pulses`. It runs once a corner and prints these figures:

| figure | meaning |
|---|---|
| tdelta_ps | t-delta inside the TFF, MHold to dMHold, the lesser of the rising and falling edges |
| upsets_below_tdelta | cases of 0.5, 0.8, 0.9 and 0.95 t-delta that upset the TFF, held to 0 by the row pulse_immunity |
| dff_upsets_below_tdelta | the same count for sg13g2_dfrbp_1 |
| upsets_past_tdelta | cases of 1.05, 1.2 and 1.5 t-delta that upset the TFF |
| dff_upsets_past_tdelta | the same count for sg13g2_dfrbp_1 |
| qf_held_move_pct | the greatest move of QF from rest, in percent of VDD, over the cases below t-delta that the TFF held |
| cost_core_s | CPU time of the bench and its ngspice runs |

The command exits non-zero when a run fails, when a measure is missing or cannot be read, when a level is at neither rail, when the TFF held no case below t-delta, and when sg13g2_dfrbp_1 shows no upset below t-delta. It also writes pulses.md in its work folder, which lists every case past t-delta with its outcome on both cells, the totals, and the held case below t-delta in which QF moved most.

## Cases

t-delta is measured first, by the same run that `cureg char tff` makes (MHold to dMHold after clean writes of 0 and 1, the lesser edge). Every pulse width is then a multiple of that figure, so the cases follow the corner.

| pulse | stored bit | widths (t-delta) | where |
|---|---|---|---|
| D to the other level and back | 0 and 1 | 0.5 to 1.5 | centre from -3 to +1 t-delta around the rising CLK edge, in steps of 0.25 |
| CLK high while it rests low | 0 and 1 | 0.5 to 1.5 | D opposite to the stored bit, master settled |
| CLK low while it rests high, ending with a rising edge | 0 and 1 | 0.5 to 1.5 | D opposite to the stored bit, master closed |

The widths are 0.5, 0.8, 0.9, 0.95, 1.05, 1.2 and 1.5 t-delta. Each width has 17 D cases and 2 CLK cases for each stored bit, so a corner has 266 cases on each cell. The D sweep covers both clock phases. Its 0.25 t-delta steps put several pulse centres around the instant, about 1.2 t-delta before the edge, at which the TFF samples D (its setup is about 1.2 t-delta, from `cureg char tff`, and its hold searched alone about -1.2 t-delta, from `cureg compare`), and several more across the edge, where the kit flip-flop captures.

Every case starts with a clean write. D goes to the stored bit with CLK low, CLK rises 3 t-delta later, and nothing else moves for 6 t-delta. The master gets 3 t-delta because the case before may have left it holding the other bit. Outside the CLK pulse cases, CLK falls 3 t-delta after the write. In a D case the earlier of the pulse and the test edge comes first. In a CLK case D moves to the other bit first, and the CLK pulse starts 6 t-delta after D has settled. The levels are judged 6 t-delta after the last input edge. Inputs ramp in 75 ps and pulse widths are taken at VDD/2, where the bench measures each one and fails if it is more than 1 % off.

## Judgement

A case upsets the TFF when Q or QF ends at the other bit, or when QF moves more than 10 % of VDD from its rest level at any time between the end of the settling and the judgement. Q may glitch, because it follows SHold directly while a CLK pulse opens the slave. sg13g2_dfrbp_1 has no QF, so its Q is judged on both counts. A level counts as a bit only within 10 % of VDD of its rail. An output at the wrong rail at the start of a case means the clean write failed, and an output between the bands at the end is undecided. Both stop the bench with an error, and neither is counted as a pass.

## Runs and cost

The cases of one stored bit and one width form one deck, 14 decks a corner, run in parallel with one worker a core. Within a deck the cases run one after the other on one TFF and one kit flip-flop that share D and CLK. Side by side, each instance would pay for the time steps at every other instance's edges.

The t-delta run uses a 20 ps largest step. The case runs use 100 ps with trtol=1. We ran the bench's own decks at typ with the step and trtol changed, when the bench still had a t-delta deck of its own. The deck of stored 1 and 0.95 t-delta took 16,068 ngspice iterations at 100 ps with trtol=1 and 27,749 at 20 ps. On the t-delta deck, a 5 ps step gave 613.4 ps and 20 ps gave 615.9 ps, while 100 ps gave 643.6 ps with the default trtol and 620.3 ps with trtol=1.

We checked the step on widths 0.95 and 1.5 at typ, 76 cases on each cell, with `python -m cureg.study.pulses --corner typ --step 5p --widths 0.95,1.5 --workers 3` and a work folder of its own. Every outcome on both cells matched the 100 ps run, and the QF excursion of the TFF cases that held differed by at most 0.22 % of VDD. That check cost 278 core-seconds.

## Results

The figures below are from `signoff sim signoff/probe_pulses.toml pulses --corner typ` and `--corner slow` in the work tree on commit 27d08cd with this bench added. The probe configuration is signoff/cureg.toml with the [[bench]] pulses, given `--workers 3`, on the netlists in build/extracted.

| figure | typ | slow |
|---|---|---|
| t-delta inside the TFF, rising / falling edge (ps) | 631.1 / 615.9 | 1020.5 / 981.5 |
| tdelta_ps | 615.9 | 981.5 |
| upsets_below_tdelta, of 152 cases | 0 | 0 |
| dff_upsets_below_tdelta, of 152 cases | 42 | 42 |
| upsets_past_tdelta, of 114 cases | 11 | 11 |
| dff_upsets_past_tdelta, of 114 cases | 40 | 40 |
| cost_core_s | 140.0 | 150.0 |

Every case had the same outcome at typ and slow on both cells. Below t-delta the TFF's QF moved by at most 0.18 % of VDD, under a CLK high pulse of 0.8 t-delta. The kit flip-flop was upset by every CLK pulse and by D pulses centred from -0.5 to +0.25 t-delta (from -0.25 to 0 at 0.5 t-delta, and to 0 at 0.8).

Past t-delta, the outcomes at both corners were these. A D row lists the pulse centres, in t-delta, of the cases that upset the cell.

| pulse | stored | width (t-delta) | cureg_tff_1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| D | 0 | 1.05 | none | -0.5, -0.25, 0, +0.25 |
| D | 0 | 1.2 | none | -0.5, -0.25, 0, +0.25 |
| D | 0 | 1.5 | -1.75, -1.5, -1.25, -1, -0.75, -0.5 | -0.75, -0.5, -0.25, 0, +0.25, +0.5 |
| D | 1 | 1.05 | none | -0.5, -0.25, 0, +0.25 |
| D | 1 | 1.2 | none | -0.5, -0.25, 0, +0.25 |
| D | 1 | 1.5 | -0.75, -0.5 | -0.75, -0.5, -0.25, 0, +0.25, +0.5 |
| CLK high from low | 0 and 1 | 1.05, 1.2 | held | upset |
| CLK high from low | 0 and 1 | 1.5 | upset | upset |
| CLK low from high | 0 and 1 | 1.05, 1.2 | held | upset |
| CLK low from high | 0 | 1.5 | upset | upset |
| CLK low from high | 1 | 1.5 | held | upset |

The TFF filters every pulse up to 1.2 t-delta on this grid and takes some of 1.5 t-delta. With 0 stored, a D pulse of 1.5 t-delta is taken from centres of -1.75 to -0.5 t-delta, so even a pulse that ends 1 t-delta before the edge is captured, which the kit flip-flop ignores. This agrees with the sampling instant about 1.2 t-delta before the edge that the setup search of `cureg char tff` and the hold search of `cureg compare` give: a 1.5 t-delta pulse covers it from centres of -1.95 to -0.45 t-delta. With 1 stored the window is narrower, -0.75 and -0.5 only, and we have not traced why. Note that a 0.25 t-delta grid can step over a narrow capture window, so the held rows at 1.05 and 1.2 t-delta do not show that no centre captures.

## The faster slice

The slice of 6d91efb (local clock between the latches, a delay element with a short first stage) was run by the bench inside `make signoff` in the work tree that became that commit. t-delta inside the slice was 620.2 ps at typ and 997.6 ps at slow, and there was again no upset below t-delta at either corner (42 of the kit flip-flop's, as before). Past t-delta the slice was upset 17 times at each corner, against 11 before:

- D pulses of 1.5 t-delta are taken from centres of -1.75 to -0.5 t-delta with either bit stored. The narrower window with 1 stored that the table above shows is gone. We have not traced which change of the slice removed it.
- A CLK high pulse of 1.2 t-delta from a low clock writes the slice with 1 stored, and a CLK low pulse of 1.5 t-delta from a high clock now writes it with either bit stored.
- Nothing of 1.05 t-delta upsets the slice.

Pulses past t-delta are not bound by the specification. The bench's pulses.md of that run lists each case.

The bench now prints the greatest move of QF over the cases below t-delta that the TFF held, as qf_held_move_pct. On the faster slice, in `make signoff` in the work tree of c1089d2, QF moved by at most 0.277 % of VDD at typ, under a CLK high pulse of 0.95 t-delta with 1 stored, and 0.244 % at slow, under a CLK high pulse of 0.5 t-delta with 1 stored. The 0.18 % above is the earlier slice's. The same run gave the counts of the faster slice again: no upset below t-delta, 17 past it, and 42 and 40 of the kit flip-flop's.
