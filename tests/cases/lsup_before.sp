* cureg_lsup_1 as sized up to 19957e3, with its input NMOS at 0.50/0.13 um, in the form that
* ngspice runs. X fell to -0.42 V at typ and -0.38 V at slow after A rose.
.subckt cureg_lsup_1 A X VDD VDDH VSS
XMPI AN A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMNI AN A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=1.80u l=0.45u
XMN2 X AN VSS VSS sg13_hv_nmos w=1.80u l=0.45u
XMP1 XB X VDDH VDDH sg13_hv_pmos w=0.30u l=0.50u
XMP2 X XB VDDH VDDH sg13_hv_pmos w=0.30u l=0.50u
.ends
