* sg13g2_a21o_1, ports as signoff extract writes them
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
C0 X VSS 1f
.ends sg13g2_a21o_1
