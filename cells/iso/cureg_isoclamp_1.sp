* 3.3 V isolation clamp, Y = A and not ISO. Both stages are NOR gates on ISO, so while ISO is
* high every pull-up path is cut and both outputs are held low, whatever A does.
.subckt cureg_isoclamp_1 A ISO Y VDDH VSS
*.PININFO A:I ISO:I Y:O VDDH:B VSS:B
* N1 = NOR(A, ISO)
MP1 s1 ISO VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u
MP2 N1 A s1 VDDH sg13_hv_pmos w=0.30u l=0.45u
MN1 N1 A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MN2 N1 ISO VSS VSS sg13_hv_nmos w=0.30u l=0.45u

* Y = NOR(N1, ISO)
MP3 s2 ISO VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u
MP4 Y N1 s2 VDDH sg13_hv_pmos w=0.30u l=0.45u
MN3 Y N1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u
MN4 Y ISO VSS VSS sg13_hv_nmos w=0.60u l=0.45u
.ends
