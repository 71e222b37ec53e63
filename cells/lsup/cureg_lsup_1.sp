* 1.2 V to 3.3 V cross-coupled up-shifter, X = A at VDDH. X is the latch node itself: an HV
* inverter after it would conduct microamps while VDD is off and the node drifts.
.subckt cureg_lsup_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* INPUT INVERTER
* The NMOS is long so that AN falls slowly: the pull-down on X then turns off while MP2 already
* pulls X up, and its gate to drain capacitance can't take X far below VSS (-0.42 V at typ with
* 0.50/0.13 um).
MPI AN A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MNI AN A VSS VSS sg13_lv_nmos w=0.30u l=0.70u

* PULL-DOWNS
MN1 XB A VSS VSS sg13_hv_nmos w=1.80u l=0.45u
MN2 X AN VSS VSS sg13_hv_nmos w=1.80u l=0.45u

* CROSS-COUPLED PAIR
MP1 XB X VDDH VDDH sg13_hv_pmos w=0.30u l=0.50u
MP2 X XB VDDH VDDH sg13_hv_pmos w=0.30u l=0.50u
.ends
