TFF hold loops on the extracted slice, each level written and each latch then held closed
X0 D CLK Q QN QF VDD VSS cureg_tff_1
VDD VDD 0 {vdd}
VSS VSS 0 0
CQ Q 0 5f
CQN QN 0 5f
CQF QF 0 5f

* STIMULUS
* The edge at 2 ns writes 1 over the power-up state. The writes of 0 at 20 ns and of 1 at 84 ns
* flip every storage node, and each CLK phase after them lasts 32 ns, which is 26 t-delta of
* 1.2 ns, so the hold windows keep 20 t-delta after 6 t-delta of settling at either corner.
* D moves in the middle of each slave window, while the master is open.
* Every breakpoint lies on the 20 ps grid of the largest step. Breakpoints an odd number of
* 10 ps apart let the quiet steps land a rounding error short of the next one, and ngspice then
* stops with a timestep too small.
.param edge=60p
VCLK CLK 0 PWL(0 0 2n 0 {2n+edge} {vdd} 6n {vdd} {6n+edge} 0
+ 20n 0 {20n+edge} {vdd} 52n {vdd} {52n+edge} 0
+ 84n 0 {84n+edge} {vdd} 116n {vdd} {116n+edge} 0)
VD D 0 PWL(0 {vdd} 10n {vdd} {10n+edge} 0 68n 0 {68n+edge} {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 20p 148n
wrdata holdloop.dat v(clk) v(d) v(x0.mhold) v(x0.shold)

* t-delta in the slice, MHold to dMHold on the writes of 0 and 1
meas tran vdd_v find v(vdd) at=1n
let mid = vdd_v/2
set mid = "$&mid"
meas tran mhold_rise_s trig v(x0.mhold) val=$mid rise=1 td=10n targ v(x0.dmhold) val=$mid rise=1 td=10n
meas tran mhold_fall_s trig v(x0.mhold) val=$mid fall=1 td=68n targ v(x0.dmhold) val=$mid fall=1 td=68n
let tdelta_rise_ps = mhold_rise_s*1e12
let tdelta_fall_ps = mhold_fall_s*1e12
print tdelta_rise_ps
print tdelta_fall_ps
.endc
.end
