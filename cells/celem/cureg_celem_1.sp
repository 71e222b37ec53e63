* Inverting Muller C-element, temporal flip-flop thesis Ch. IV.B (Table II).
* Y = !A while A = B; Y floats while they differ.
.subckt cureg_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y B n1 VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Y B n2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
