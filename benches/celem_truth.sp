C-element truth table and hold on the extracted netlist
* Five 2 ns steps of (A, B): 00, 10, 11, 01, 00. Y is read at the end of each step.
XDUT A B Y VDD VSS cureg_celem_1
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)
VB B 0 PWL(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)
CY Y 0 2f

.control
tran 5p 10n
meas tran y_00 find v(y) at=1.9n
meas tran y_10 find v(y) at=3.9n
meas tran y_11 find v(y) at=5.9n
meas tran y_01 find v(y) at=7.9n
meas tran y_00b find v(y) at=9.9n
.endc
.end
