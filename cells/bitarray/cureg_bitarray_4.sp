* Four register bits in rows, flipped in turn, each with its own pins; the supplies join above.
.subckt cureg_bitarray_4 D0 CLK0 ISO0 Q0 CTRL0 D1 CLK1 ISO1 Q1 CTRL1 D2 CLK2 ISO2 Q2 CTRL2 D3 CLK3 ISO3 Q3 CTRL3 VDD VDDH VSS
*.PININFO D0:I CLK0:I ISO0:I Q0:O CTRL0:O D1:I CLK1:I ISO1:I Q1:O CTRL1:O D2:I CLK2:I ISO2:I Q2:O CTRL2:O
*.PININFO D3:I CLK3:I ISO3:I Q3:O CTRL3:O VDD:B VDDH:B VSS:B
XB0 D0 CLK0 ISO0 Q0 CTRL0 VDD VDDH VSS cureg_bit_1
XB1 D1 CLK1 ISO1 Q1 CTRL1 VDD VDDH VSS cureg_bit_1
XB2 D2 CLK2 ISO2 Q2 CTRL2 VDD VDDH VSS cureg_bit_1
XB3 D3 CLK3 ISO3 Q3 CTRL3 VDD VDDH VSS cureg_bit_1
.ends
