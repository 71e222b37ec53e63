Power-off of the bit with ISO released before the write, VDD ramps of 10 ns and 100 ns at zero
VDDH vddh 0 {vddh}
VDD vdd 0 PWL(0 {vdd} 20n {vdd} 30n 0 130n 0 140n {vdd})
VISO iso 0 PWL(0 {vddh} 160n {vddh} 161n 0)
VCL cl 0 PWL(0 0 1n 0 1.1n 1 6n 1 6.1n 0 180n 0 180.1n 1 185n 1 185.1n 0)
BCLK clk 0 V=v(vdd)*v(cl)

* each bit powers up in its stored level, and D takes the other level before ISO falls
VDL0 dl0 0 PWL(0 0 150n 0 150.1n 1)
BD0 d0 0 V=v(vdd)*v(dl0)
X0 d0 clk iso q0 ctrl0 vdd vddh 0 cureg_bit_1
CL0 ctrl0 0 5f
VDL1 dl1 0 PWL(0 1 150n 1 150.1n 0)
BD1 d1 0 V=v(vdd)*v(dl1)
X1 d1 clk iso q1 ctrl1 vdd vddh 0 cureg_bit_1
CL1 ctrl1 0 5f

.meas tran vddh_v find v(vddh) at=10n
.meas tran vdd_v find v(vdd) at=10n
.meas tran s0_up_v find v(q0) at=149n
.meas tran s0_d_v find v(d0) at=167n
.meas tran s0_released_min_v min v(ctrl0) from=167n to=172n
.meas tran s0_released_max_v max v(ctrl0) from=167n to=172n
.meas tran s1_up_v find v(q1) at=149n
.meas tran s1_d_v find v(d1) at=167n
.meas tran s1_released_min_v min v(ctrl1) from=167n to=172n
.meas tran s1_released_max_v max v(ctrl1) from=167n to=172n
.tran 1n 190n
.end
