* Tap slice: the NWell tie under VDD and the substrate tie under VSS are wires to LVS.
.subckt cureg_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends
