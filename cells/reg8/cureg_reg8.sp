* Eight register bits in rows, flipped in turn, sharing CLK, ISO and the supplies. The tap
* slices at the west end of each row hold no devices, so they have no instance here.
.subckt cureg_reg8 D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK ISO
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] CTRL[0] CTRL[1] CTRL[2] CTRL[3] CTRL[4] CTRL[5] CTRL[6] CTRL[7] VDD VDDH VSS
*.PININFO D[0]:I D[1]:I D[2]:I D[3]:I D[4]:I D[5]:I D[6]:I D[7]:I CLK:I ISO:I
*.PININFO Q[0]:O Q[1]:O Q[2]:O Q[3]:O Q[4]:O Q[5]:O Q[6]:O Q[7]:O CTRL[0]:O CTRL[1]:O CTRL[2]:O CTRL[3]:O CTRL[4]:O CTRL[5]:O CTRL[6]:O CTRL[7]:O VDD:B VDDH:B VSS:B
XB0 D[0] CLK ISO Q[0] CTRL[0] VDD VDDH VSS cureg_bit_1
XB1 D[1] CLK ISO Q[1] CTRL[1] VDD VDDH VSS cureg_bit_1
XB2 D[2] CLK ISO Q[2] CTRL[2] VDD VDDH VSS cureg_bit_1
XB3 D[3] CLK ISO Q[3] CTRL[3] VDD VDDH VSS cureg_bit_1
XB4 D[4] CLK ISO Q[4] CTRL[4] VDD VDDH VSS cureg_bit_1
XB5 D[5] CLK ISO Q[5] CTRL[5] VDD VDDH VSS cureg_bit_1
XB6 D[6] CLK ISO Q[6] CTRL[6] VDD VDDH VSS cureg_bit_1
XB7 D[7] CLK ISO Q[7] CTRL[7] VDD VDDH VSS cureg_bit_1
.ends
