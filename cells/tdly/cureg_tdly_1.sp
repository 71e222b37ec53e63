* Non-inverting t-delta delay element, temporal flip-flop thesis Ch. IV.B.
* No stage is weaker than the kit's weakest, the middle stages of sg13g2_dlygate4sd3_1 (Ch. II.C.2).
* Each long gate is the MOS load of the stage before it. The PMOS of stages 1 and 3 and the NMOS of
* stages 2 and 4 are wider to balance the two edges.
.subckt cureg_tdly_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=1.10u l=0.50u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.50u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=1.00u l=0.50u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.46u l=0.50u
MP3 n3 n2 VDD VDD sg13_lv_pmos w=1.10u l=0.50u
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.50u
MP4 Y n3 VDD VDD sg13_lv_pmos w=1.00u l=0.50u
MN4 Y n3 VSS VSS sg13_lv_nmos w=0.46u l=0.50u
.ends
