# cureg_tdly_1, the t-delta delay element

## Design

cureg_tdly_1 sets t-delta in the temporal flip-flop. It is a non-inverting chain of four inverters, A to n1 to n2 to n3 to Y. The first stage has short gates (0.13 um), and the gates of the other three are 0.57 um long.

| stage | in | out | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|---|---|
| 1 | A | n1 | 0.30/0.13 | 0.38/0.13 |
| 2 | n1 | n2 | 0.51/0.57 | 1.14/0.57 |
| 3 | n2 | n3 | 0.48/0.57 | 1.14/0.57 |
| 4 | n3 | Y | 0.51/0.57 | 1.14/0.57 |

Input A sits on a hold or setup node of the flip-flop (MHold, SHold, MSetup, SSetup), so the first stage is kept small. Its gate area is 0.088 um2, against 0.76 um2 for a first stage of 0.5 um gates (NMOS 0.42/0.50, PMOS 1.10/0.50), and the storage node's edge is slowed that much less. The long gates sit in stages 2 to 4, where their capacitance adds delay without loading a storage node.

The delay comes from the long gates themselves. Each one is the MOS load of the stage before it, in place of the separate MOS capacitors of the thesis (Ch. IV.B). Separate capacitors need columns of their own. A capacitor wide enough to be worth its column also narrows the channel between the diffusion rows, where the leaf generator routes every net on Metal1 for now. Stages 2 and 4 carry a wider NMOS than stage 3, and stage 1 a wider PMOS than NMOS, which balances the rising and falling edges.

## Strength of each stage

We keep every device at least as strong as the weakest stage found in the kit's cells. Those are the middle stages of sg13g2_dlygate4sd3_1, with NMOS 0.42/0.50 and PMOS 1.00/0.50. A weak stage holds collected charge longer (temporal flip-flop thesis, Ch. II.C.2). The rule is kept in W/L and in drive, the current of the device alone at VGS = VDS = VDD.

| device | W/L (um) | W/L | drive typ (uA) | drive slow (uA) |
|---|---|---|---|---|
| kit's weakest NMOS | 0.42/0.50 | 0.84 | 95.8 | 48.1 |
| kit's weakest PMOS | 1.00/0.50 | 2.00 | 57.4 | 33.2 |
| MN1 | 0.30/0.13 | 2.31 | 117.1 | 61.8 |
| MP1 | 0.38/0.13 | 2.92 | 80.9 | 45.5 |
| MN2, MN4 | 0.51/0.57 | 0.89 | 107.0 | 53.3 |
| MN3 | 0.48/0.57 | 0.84 | 100.5 | 50.0 |
| MP2, MP3, MP4 | 1.14/0.57 | 2.00 | 57.5 | 33.2 |

The short devices of stage 1 are well above the kit in W/L, and also in drive. W/L alone would allow a narrower stage 1, but it overstates a narrow short device. An NMOS of 0.15/0.13 has W/L 1.15, yet drives 82 uA at typ, less than the kit's 96 uA. Stage 1 is also no narrower than 0.30 um, because the leaf generator draws each contact within the device's own width, and a contact needs 0.30 um of diffusion (Cnt.a and twice Cnt.c). The PMOS of stages 2 to 4 has the kit's W/L exactly and drives 0.2% more at typ and 0.1% more at slow.

Two limits of the slice set the longest gate. At the kit's W/L, a PMOS gate longer than 0.595 um needs a PMOS wider than the 1.19 um that the P row holds without folding. An NMOS wider than 0.515 um reaches the lower of the two Metal1 tracks between the rows, and the cell has no layout on one track. With W/L held, the gate capacitance of stages 2 to 4 grows with the square of their length, so t-delta is steep in it. A length of 0.57 um gives a t-delta a little above that of the 0.5 um chain before it.

The drive figures are printed by `python -m cureg.study.topologies`, which also checks every device of the committed schematic against the kit's weakest stage at typ and slow. `tests/test_topologies.py` holds the committed cell to the same rule.

## Topologies compared

Five topologies were simulated as schematics at typ and slow, and their widths were solved with the leaf generator at up to 16 sites:

- thesis: stacked inverters, each with two series NMOS 0.38/0.13 and two series PMOS 0.76/0.13, and MOS capacitors (NMOS 0.5/0.4, PMOS 0.8/0.4) on n1 and n2
- weak + MOS caps: inverters with NMOS 0.15/0.13 and PMOS 0.40/0.13 in stages 1 to 3, NMOS 0.30/0.13 and PMOS 0.50/0.13 in stage 4, and MOS capacitors (NMOS 0.5/1.0, PMOS 0.9/1.0) on n1 and n2
- two long stages, like sg13g2_dlygate4sd3_1: stage 1 NMOS 0.15/0.13 and PMOS 0.30/0.13, stages 2 and 3 NMOS 0.38/0.45 and PMOS 0.90/0.45, stage 4 NMOS 0.30/0.13 and PMOS 0.50/0.13
- four long stages, the previous cureg_tdly_1: every gate 0.5 um long, NMOS 0.42 and PMOS 1.10 in stages 1 and 3, NMOS 0.46 and PMOS 1.00 in stages 2 and 4
- short first stage: cureg_tdly_1 as drawn above

The load is the one in the t-delta bench. A and Y drive the two inputs of one cureg_celem_1, whose output carries 2 fF. Each device gets drain and source diffusion of one contacted end, 0.34 um long. The gate on A is the sum of W L of the devices that A drives. The lesser edge is the shorter of the rising and falling t-delta, and the imbalance is the difference between the two edges as a share of the lesser one.

| topology | devices | sites | gate on A (um2) | t-delta typ, rise / fall (ps) | t-delta slow, rise / fall (ps) | lesser edge at typ (ps) | edge imbalance at typ (%) |
|---|---|---|---|---|---|---|---|
| thesis | 20 | not proven in 2,000,000 conflicts | 0.296 | 473 / 469 | 738 / 725 | 469 | 0.8 |
| weak + MOS caps | 12 | 13 | 0.072 | 455 / 453 | 710 / 700 | 453 | 0.4 |
| two long stages | 8 | 8 | 0.058 | 315 / 321 | 488 / 506 | 315 | 1.6 |
| four long stages | 8 | 10 | 0.760 | 529 / 529 | 845 / 823 | 529 | 0.0 |
| short first stage | 8 | 10 | 0.088 | 563 / 562 | 878 / 883 | 562 | 0.0 |

The table was made by `python -m cureg.study.topologies --workers 3` on schematics with estimated diffusion, not on extracted netlists. The widths come from the present leaf model, with Metal2 straps and pin columns. CP-SAT does not settle the thesis topology on it within its 2,000,000 conflicts, and that is no proof either way. On Metal1 alone, the same solver had proved that the thesis topology has no layout within 16 sites.

A short first stage gives the longest t-delta of the five at both corners, in 10 sites and 8 devices, with about a ninth of the gate area on A of four long stages. The two topologies with separate capacitors reach 469 ps and 453 ps on the lesser edge at typ, but they need 20 and 12 devices. Two long stages are two sites narrower and have the least gate on A, but their lesser edge at typ is 315 ps against 562 ps.

For comparison, the kit's sg13g2_dlygate4sd3_1 is 9 sites (4.32 um) wide. Its Liberty view for typ_1p20V_25C gives 345 ps rise and 359 ps fall at its smallest input slew and load. That load is not the C-element load used above, so the comparison is only approximate.

## Extracted figures

The figures below are from the tdelta bench in `make signoff` in the work tree that became 6d91efb, on the netlist that `signoff extract` writes, with the same C-element load as above. signoff's run takes the 30 mismatch samples at typ only. The least sample at slow is from `signoff sim` of the bench with `--corner slow` on a copy of `signoff/cureg.toml`, on the same delay element, before the slice was tiled again.

| figure | typ | slow |
|---|---|---|
| rising edge (ps) | 574.5 | 904.3 |
| falling edge (ps) | 575.4 | 910.7 |
| t-delta, the lesser edge (ps) | 574.5 | 904.3 |
| edge imbalance (%) | 0.2 | 0.7 |
| least of 30 mismatch samples (ps) | 564.7 | 890.7 |

The specification's minimum is 400 ps, so the margin is 44% at typ, the faster corner, and the least mismatch sample keeps 41% of it. The previous element, with 0.5 um gates throughout, gave 542.8 ps at typ and 852.2 ps at slow in CI, so t-delta is 6% longer at both corners. The cell is 10 sites, 4.80 by 3.78 um (18.14 um2). One contact of n3 reaches its wire on a Metal2 strap, and on Metal1 alone the cell needs 11 sites. signoff's drc, lvs, pex, lef, liberty and arcs checks passed on the cell in the same run.

The fault tdelta_halved cuts out the two middle stages. Rebuilt with `cureg leaf tdly` on a patched copy, extracted and run on the tdelta bench, it gives 176.9 ps at typ and 271.2 ps at slow, below the tdelta_min row, as it must.

The RC estimate in `tests/test_tdelta.py` (0.69 R C a stage) comes to 0.47 and 0.48 of the measured rising and falling edges at typ, outside its 0.7 to 1.4 window. It leaves out each stage's own gate to drain coupling and the slow edges inside the chain, and it stays in the tests as a listed miss.
