* A device line cut short.
.subckt case_garbled A Y VDD VSS
MP Y A VDD sg13_lv_pmos w=0.75u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
