* Two NMOS in series with nothing else, so only Gat.b holds their gates apart.
.subckt case_stack A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 Y B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
