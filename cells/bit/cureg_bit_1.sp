* Hardened register bit: the temporal flip-flop, the up-shifter and the isolation clamp in one row.
* QF, which moves only once the slave's hold node and its delayed copy agree, drives the shifter.
.subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS
*.PININFO D:I CLK:I ISO:I Q:O CTRL:O VDD:B VDDH:B VSS:B
XTFF D CLK Q QN QF VDD VSS cureg_tff_1
XLSUP QF X VDD VDDH VSS cureg_lsup_1
XISO X ISO CTRL VDDH VSS cureg_isoclamp_1
.ends
