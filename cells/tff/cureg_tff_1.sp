* Temporally hardened D flip-flop slice, rising edge, temporal flip-flop thesis Ch. IV.B.
* Clocked tri-state inverters replace the thesis's transmission-gate muxes. They invert, so the
* inverter ahead of each feedback delay element is left out and each hold loop keeps two inversions.
.subckt cureg_tff_tinv A EN ENB Y VDD VSS
*.PININFO A:I EN:I ENB:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y ENB n1 VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Y EN n2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends

* The slave's data tri-state inverter drives SHold through the clock edge, so it is wider.
.subckt cureg_tff_tinv2 A EN ENB Y VDD VSS
*.PININFO A:I EN:I ENB:I Y:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP2 Y ENB n1 VDD sg13_lv_pmos w=0.90u l=0.13u
MN2 Y EN n2 VSS sg13_lv_nmos w=0.90u l=0.13u
MN1 n2 A VSS VSS sg13_lv_nmos w=0.90u l=0.13u
.ends

.subckt cureg_tff_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends

* Q and QN from SHold, each through its own stages, so that neither output's load moves the
* other's delay.
.subckt cureg_tff_out A Q QN VDD VSS
*.PININFO A:I Q:O QN:O VDD:B VSS:B
MPB QB A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MNB QB A VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MPQ Q QB VDD VDD sg13_lv_pmos w=1.60u l=0.13u
MNQ Q QB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MPN QN A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNN QN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* Local clock, CN and CP from CLK
.subckt cureg_tff_clk A CN CP VDD VSS
*.PININFO A:I CN:O CP:O VDD:B VSS:B
MPN CN A VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MNN CN A VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MPP CP CN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MNP CP CN VSS VSS sg13_lv_nmos w=0.86u l=0.13u
.ends

.subckt cureg_tff_1 D CLK Q QN QF VDD VSS
*.PININFO D:I CLK:I Q:O QN:O QF:O VDD:B VSS:B
* LOCAL CLOCK
XCLK CLK CN CP VDD VSS cureg_tff_clk

* MASTER, OPEN WHILE CLK IS LOW
XMDATA D CN CP MHold VDD VSS cureg_tff_tinv
XMFDBK MFdbk CP CN MHold VDD VSS cureg_tff_tinv
XMDLY MHold dMHold VDD VSS cureg_tdly_1
* The delayed node takes the C-element's faster input, A, in both latches.
XMCELEM dMHold MHold MSetup VDD VSS cureg_celem_1
XMFDLY MSetup MFdbk VDD VSS cureg_tdly_1

* BACK-WRITE BUFFER
XINVBW MSetup SData VDD VSS cureg_tff_inv

* SLAVE, OPEN WHILE CLK IS HIGH
XSDATA SData CP CN SHold VDD VSS cureg_tff_tinv2
XSFDBK SFdbk CN CP SHold VDD VSS cureg_tff_tinv
XSDLY SHold dSHold VDD VSS cureg_tdly_1
XSCELEM dSHold SHold SSetup VDD VSS cureg_celem_1
XSFDLY SSetup SFdbk VDD VSS cureg_tdly_1

* OUTPUTS
XOUT SHold Q QN VDD VSS cureg_tff_out
XQF SSetup QF VDD VSS cureg_tff_inv
.ends
