* A device name that the kit lacks.
.subckt case_unknown A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN Y A VSS VSS nfet_lv w=0.50u l=0.13u
.ends
