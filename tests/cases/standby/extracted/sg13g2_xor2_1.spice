* sg13g2_xor2_1, ports as signoff extract writes them
.subckt sg13g2_xor2_1 X A B VDD VSS
C0 X VSS 1f
.ends sg13g2_xor2_1
