t-delta of the extracted delay element, loaded as in the TFF
* The element's input and output drive the two inputs of a C-element, as MHold and dMHold do in
* the TFF. Its other load there, the feedback tri-state inverter's input, may prove lighter. Until
* the tri-state inverter is a listed cell, the C-element input is the load.
XDUT A Y VDD VSS cureg_tdly_1
XLOAD A Y S VDD VSS cureg_celem_1
CS S 0 2f
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 1n 0 1.075n {vdd} 6n {vdd} 6.075n 0)

.tran 1p 11n
.meas tran rise_s trig v(A) val='vdd/2' rise=1 targ v(Y) val='vdd/2' rise=1
.meas tran fall_s trig v(A) val='vdd/2' fall=1 targ v(Y) val='vdd/2' fall=1
.meas tran tdelta_rise_ps param='rise_s*1e12'
.meas tran tdelta_fall_ps param='fall_s*1e12'
.end
