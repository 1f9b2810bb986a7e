* sg13g2_a21oi_1, ports as signoff extract writes them
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
C0 Y VSS 1f
.ends sg13g2_a21oi_1
