TFF slice schematic, a write of each level with both latches then held for 22 ns
XDUT D CLK Q QN QF VDD VSS cureg_tff_1
VDD VDD 0 {vdd}
VSS VSS 0 0
CQ Q 0 5f
CQN QN 0 5f
CQF QF 0 5f

* STIMULUS
* The first CLK pulse writes D = 0 over the unknown power-up state, so both writes move every node.
.param edge=50p lead=6n window=22n capture=8n
.param clear=1n d1=8n e1={d1+lead} e2={e1+2*window} d0={e2-lead} stop={e2+2*window}
VD D 0 PWL(0 0 {d1} 0 {d1+edge} {vdd} {d0} {vdd} {d0+edge} 0)
VCLK CLK 0 PWL(0 0 {clear} 0 {clear+edge} {vdd} {clear+5n} {vdd} {clear+5n+edge} 0
+ {e1} 0 {e1+edge} {vdd} {e1+window} {vdd} {e1+window+edge} 0
+ {e2} 0 {e2+edge} {vdd} {e2+window} {vdd} {e2+window+edge} 0)

.tran 10p {stop}

* TIMING
.meas tran lead_ns param='lead*1e9'
.meas tran window_ns param='window*1e9'
.meas tran capture_ns param='capture*1e9'

* T-DELTA IN THE SLICE
.meas tran mhold_fall_s trig v(xdut.mhold) val='vdd/2' fall=1 td='d1'
+ targ v(xdut.dmhold) val='vdd/2' fall=1 td='d1'
.meas tran mhold_rise_s trig v(xdut.mhold) val='vdd/2' rise=1 td='d0'
+ targ v(xdut.dmhold) val='vdd/2' rise=1 td='d0'
.meas tran tdelta_fall_ps param='mhold_fall_s*1e12'
.meas tran tdelta_rise_ps param='mhold_rise_s*1e12'

* WRITE OF D = 1
.meas tran q_d1 find v(q) at='e1+capture'
.meas tran qn_d1 find v(qn) at='e1+capture'
.meas tran qf_d1 find v(qf) at='e1+capture'
* master closed while CLK is high, slave closed while it is low
.meas tran mhold_max_d1 max v(xdut.mhold) from='e1' to='e1+window'
.meas tran mhold_min_d1 min v(xdut.mhold) from='e1' to='e1+window'
.meas tran dmhold_max_d1 max v(xdut.dmhold) from='e1' to='e1+window'
.meas tran dmhold_min_d1 min v(xdut.dmhold) from='e1' to='e1+window'
.meas tran msetup_max_d1 max v(xdut.msetup) from='e1' to='e1+window'
.meas tran msetup_min_d1 min v(xdut.msetup) from='e1' to='e1+window'
.meas tran mfdbk_max_d1 max v(xdut.mfdbk) from='e1' to='e1+window'
.meas tran mfdbk_min_d1 min v(xdut.mfdbk) from='e1' to='e1+window'
.meas tran shold_max_d1 max v(xdut.shold) from='e1+window' to='e1+2*window'
.meas tran shold_min_d1 min v(xdut.shold) from='e1+window' to='e1+2*window'
.meas tran dshold_max_d1 max v(xdut.dshold) from='e1+window' to='e1+2*window'
.meas tran dshold_min_d1 min v(xdut.dshold) from='e1+window' to='e1+2*window'
.meas tran ssetup_max_d1 max v(xdut.ssetup) from='e1+window' to='e1+2*window'
.meas tran ssetup_min_d1 min v(xdut.ssetup) from='e1+window' to='e1+2*window'
.meas tran sfdbk_max_d1 max v(xdut.sfdbk) from='e1+window' to='e1+2*window'
.meas tran sfdbk_min_d1 min v(xdut.sfdbk) from='e1+window' to='e1+2*window'

* WRITE OF D = 0
.meas tran q_d0 find v(q) at='e2+capture'
.meas tran qn_d0 find v(qn) at='e2+capture'
.meas tran qf_d0 find v(qf) at='e2+capture'
* master closed while CLK is high, slave closed while it is low
.meas tran mhold_max_d0 max v(xdut.mhold) from='e2' to='e2+window'
.meas tran mhold_min_d0 min v(xdut.mhold) from='e2' to='e2+window'
.meas tran dmhold_max_d0 max v(xdut.dmhold) from='e2' to='e2+window'
.meas tran dmhold_min_d0 min v(xdut.dmhold) from='e2' to='e2+window'
.meas tran msetup_max_d0 max v(xdut.msetup) from='e2' to='e2+window'
.meas tran msetup_min_d0 min v(xdut.msetup) from='e2' to='e2+window'
.meas tran mfdbk_max_d0 max v(xdut.mfdbk) from='e2' to='e2+window'
.meas tran mfdbk_min_d0 min v(xdut.mfdbk) from='e2' to='e2+window'
.meas tran shold_max_d0 max v(xdut.shold) from='e2+window' to='e2+2*window'
.meas tran shold_min_d0 min v(xdut.shold) from='e2+window' to='e2+2*window'
.meas tran dshold_max_d0 max v(xdut.dshold) from='e2+window' to='e2+2*window'
.meas tran dshold_min_d0 min v(xdut.dshold) from='e2+window' to='e2+2*window'
.meas tran ssetup_max_d0 max v(xdut.ssetup) from='e2+window' to='e2+2*window'
.meas tran ssetup_min_d0 min v(xdut.ssetup) from='e2+window' to='e2+2*window'
.meas tran sfdbk_max_d0 max v(xdut.sfdbk) from='e2+window' to='e2+2*window'
.meas tran sfdbk_min_d0 min v(xdut.sfdbk) from='e2+window' to='e2+2*window'
.end
