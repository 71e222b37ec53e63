* Two inverters in a chain. At four sites no layout routes on Metal1 alone, and the solvers
* find one with a Metal2 strap.
.subckt case_buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Y n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
