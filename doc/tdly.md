# cureg_tdly_1, the t-delta delay element

## Design

cureg_tdly_1 sets t-delta in the temporal flip-flop. It is a non-inverting chain of four inverters, A to n1 to n2 to n3 to Y, and every gate in it is 0.5 um long.

| stage | in | out | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|---|---|
| 1 | A | n1 | 0.42/0.50 | 1.10/0.50 |
| 2 | n1 | n2 | 0.46/0.50 | 1.00/0.50 |
| 3 | n2 | n3 | 0.42/0.50 | 1.10/0.50 |
| 4 | n3 | Y | 0.46/0.50 | 1.00/0.50 |

We keep every stage at least as strong as the weakest stage found in the kit's cells. Those are the middle stages of sg13g2_dlygate4sd3_1, with NMOS 0.42/0.50 and PMOS 1.00/0.50. A weak stage holds collected charge longer (temporal flip-flop thesis, Ch. II.C.2). Stages 1 and 3 carry the wider PMOS and stages 2 and 4 the wider NMOS, which balances the rising and falling edges.

The delay comes from the long gates themselves. Each one is the MOS load of the stage before it, in place of the separate MOS capacitors of the thesis (Ch. IV.B). Separate capacitors need columns of their own. A capacitor wide enough to be worth its column also narrows the channel between the diffusion rows, where the leaf generator routes every net on Metal1 for now.

## Topologies compared

Four topologies were simulated as schematics at typ and slow, and their widths were solved with the leaf generator at up to 16 sites:

- thesis: stacked inverters, each with two series NMOS 0.38/0.13 and two series PMOS 0.76/0.13, and MOS capacitors (NMOS 0.5/0.4, PMOS 0.8/0.4) on n1 and n2
- weak + MOS caps: inverters with NMOS 0.15/0.13 and PMOS 0.40/0.13 in stages 1 to 3, NMOS 0.30/0.13 and PMOS 0.50/0.13 in stage 4, and MOS capacitors (NMOS 0.5/1.0, PMOS 0.9/1.0) on n1 and n2
- two long stages, like sg13g2_dlygate4sd3_1: stage 1 NMOS 0.15/0.13 and PMOS 0.30/0.13, stages 2 and 3 NMOS 0.38/0.45 and PMOS 0.90/0.45, stage 4 NMOS 0.30/0.13 and PMOS 0.50/0.13
- four long stages: cureg_tdly_1 as drawn above

The load is the one in the t-delta bench. A and Y drive the two inputs of one cureg_celem_1, whose output carries 2 fF. Each device gets drain and source diffusion of one contacted end, 0.34 um long. The lesser edge is the shorter of the rising and falling t-delta, and the imbalance is the difference between the two edges as a share of the lesser one.

| topology | devices | sites | t-delta typ, rise / fall (ps) | t-delta slow, rise / fall (ps) | lesser edge at typ (ps) | edge imbalance at typ (%) |
|---|---|---|---|---|---|---|
| thesis | 20 | none within 16 sites | 473 / 469 | 738 / 725 | 469 | 0.8 |
| weak + MOS caps | 12 | 15 | 455 / 453 | 710 / 700 | 453 | 0.4 |
| two long stages | 8 | 10 | 315 / 321 | 488 / 506 | 315 | 1.6 |
| four long stages | 8 | 11 | 529 / 529 | 845 / 823 | 529 | 0.0 |

The table was made by `python -m cureg.study.topologies` on schematics with estimated diffusion, not on extracted netlists. The solver proves that the thesis topology has no layout within 16 sites. Its widths were solved on Metal1 alone, before the leaf model had Metal2 straps and pin columns. With them, the drawn cell is 10 sites.

Four long stages give the longest t-delta of the four at both corners, in 11 sites and 8 devices, and their edges match at typ to the resolution of the table. The two topologies with separate capacitors reach 469 ps and 453 ps on the lesser edge at typ, but they need 20 and 12 devices, and the thesis topology does not fit at all. Two long stages are one site narrower, but their lesser edge at typ is 315 ps against 529 ps.

For comparison, the kit's sg13g2_dlygate4sd3_1 is 9 sites (4.32 um) wide. Its Liberty view for typ_1p20V_25C gives 345 ps rise and 359 ps fall at its smallest input slew and load. That load is not the C-element load used above, so the comparison is only approximate.

## Extracted figures

The figures below are from the signoff run inside `.ci/run` on a fresh clone of commit 9cf047c, on the layout with its Metal2 strap. t-delta comes from the tdelta bench on the netlist that `signoff extract` writes, with the same C-element load as above.

| figure | typ | slow |
|---|---|---|
| rising edge (ps) | 543.7 | 875.5 |
| falling edge (ps) | 542.8 | 852.2 |
| t-delta, the lesser edge (ps) | 542.8 | 852.2 |
| edge imbalance (%) | 0.2 | 2.7 |
| least of 30 mismatch samples (ps) | 536.8 | |

The specification's minimum is 400 ps, so the margin is 36% at typ, the faster corner, and the least mismatch sample keeps 34% of it. The cell is 10 sites, 4.80 by 3.78 um (18.14 um2 in the same run), our aim. One contact of n3 reaches its wire on a Metal2 strap, so the chain needs one diffusion break instead of the two that Metal1 alone forced (11 sites, and about 15 ps less t-delta at typ in the run on 8558376).

The fault tdelta_halved cuts out the two middle stages and regenerates the layout. In the same run it gave 199.6 ps at typ and the tdelta_min row failed, as it must.

The RC estimate in `tests/test_tdelta.py` (0.69 R C a stage) comes to 0.45 of the measured edges at typ, outside its 0.7 to 1.4 window. It leaves out each stage's own gate to drain coupling and the slow edges inside the chain, and it stays in the tests as a listed miss.
