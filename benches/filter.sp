LOAD glitch filter of cfgblk, extracted delay element and C-element, kit inverter
XDELAY load load_late VDD VSS cureg_tdly_1
XCELEM load_late load strobe_n VDD VSS cureg_celem_1
XINV strobe strobe_n VDD VSS sg13g2_inv_1
* Stands for the strobe clock tree's root buffer, an sg13g2_buf_2 input of 2.6 fF, and its wire.
CROOT strobe 0 3f
VDD VDD 0 {vdd}
VSS VSS 0 0

* LOAD STIMULUS
* A t-delta step as on the tdelta bench, then high pulses from idle low and low pulses from held
* high, in 10 ns slots. The default t-delta only serves the first run, which stops at 11 ns.
.param tdelta=500p edge=75p
.param short={0.9*tdelta} long={1.2*tdelta}
VLOAD load 0 PWL(0 0 1n 0 1.075n {vdd} 6n {vdd} 6.075n 0
+ 12n 0 {12n+edge} {vdd} {12n+short} {vdd} {12n+short+edge} 0
+ 22n 0 {22n+edge} {vdd} {22n+long} {vdd} {22n+long+edge} 0
+ 32n 0 {32n+edge} {vdd}
+ 42n {vdd} {42n+edge} 0 {42n+short} 0 {42n+short+edge} {vdd}
+ 52n {vdd} {52n+edge} 0 {52n+long} 0 {52n+long+edge} {vdd})

.control
* t-delta at this corner
tran 1p 11n
meas tran vdd_v find v(VDD) at=0.5n
* Keep the threshold in a variable, because the next run's plot does not hold these vectors.
let mid = vdd_v/2
set mid = "$&mid"
meas tran rise_s trig v(load) val=$mid rise=1 targ v(load_late) val=$mid rise=1
meas tran fall_s trig v(load) val=$mid fall=1 targ v(load_late) val=$mid fall=1
let tdelta_rise_ps = rise_s*1e12
let tdelta_fall_ps = fall_s*1e12
print tdelta_rise_ps
print tdelta_fall_ps
let tdelta_s = rise_s
if fall_s < rise_s
  let tdelta_s = fall_s
end

* pulses of 0.9 and 1.2 t-delta
alterparam tdelta=$&tdelta_s
reset
tran 1p 62n

* applied widths
meas tran high_short_s trig v(load) val=$mid rise=2 targ v(load) val=$mid fall=2
meas tran high_long_s trig v(load) val=$mid rise=3 targ v(load) val=$mid fall=3
meas tran low_short_s trig v(load) val=$mid fall=4 targ v(load) val=$mid rise=5
meas tran low_long_s trig v(load) val=$mid fall=5 targ v(load) val=$mid rise=6
let high_short_ps = high_short_s*1e12
let high_long_ps = high_long_s*1e12
let low_short_ps = low_short_s*1e12
let low_long_ps = low_long_s*1e12
print high_short_ps
print high_long_ps
print low_short_ps
print low_long_ps

* strobe at rest, its extremes in each slot, and back at rest at the slot's end
meas tran high_short_rest_v find v(strobe) at=11.9n
meas tran high_short_max_v max v(strobe) from=12n to=21.9n
meas tran high_short_min_v min v(strobe) from=12n to=21.9n
meas tran high_short_end_v find v(strobe) at=21.9n
meas tran high_long_rest_v find v(strobe) at=21.9n
meas tran high_long_max_v max v(strobe) from=22n to=31.9n
meas tran high_long_min_v min v(strobe) from=22n to=31.9n
meas tran high_long_end_v find v(strobe) at=31.9n
meas tran low_short_rest_v find v(strobe) at=41.9n
meas tran low_short_max_v max v(strobe) from=42n to=51.9n
meas tran low_short_min_v min v(strobe) from=42n to=51.9n
meas tran low_short_end_v find v(strobe) at=51.9n
meas tran low_long_rest_v find v(strobe) at=51.9n
meas tran low_long_max_v max v(strobe) from=52n to=61.9n
meas tran low_long_min_v min v(strobe) from=52n to=61.9n
meas tran low_long_end_v find v(strobe) at=61.9n
.endc
.end
