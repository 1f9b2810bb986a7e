* sg13g2_nand2_1, ports as signoff extract writes them
.subckt sg13g2_nand2_1 Y A B VDD VSS
C0 Y VSS 1f
.ends sg13g2_nand2_1
