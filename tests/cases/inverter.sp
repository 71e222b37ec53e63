* Two-transistor inverter, the smallest case the exhaustive search can prove.
.subckt case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
