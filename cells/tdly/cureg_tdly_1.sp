* Non-inverting t-delta delay element, temporal flip-flop thesis Ch. IV.B.
* No device is weaker in W/L or in drive than the kit's weakest stage, the middle stages of
* sg13g2_dlygate4sd3_1 (Ch. II.C.2). Stage 1 has short gates to keep the load on the storage node
* small. The long gates of stages 2 to 4 are each the MOS load of the stage before.
.subckt cureg_tdly_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.38u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=1.14u l=0.57u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.51u l=0.57u
MP3 n3 n2 VDD VDD sg13_lv_pmos w=1.14u l=0.57u
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.48u l=0.57u
MP4 Y n3 VDD VDD sg13_lv_pmos w=1.14u l=0.57u
MN4 Y n3 VSS VSS sg13_lv_nmos w=0.51u l=0.57u
.ends
