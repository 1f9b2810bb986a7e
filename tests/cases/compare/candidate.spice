.subckt kit_fa_z CO S A B CI VDD VSS
Xab_xor t A B VDD VSS sg13g2_xor2_1
Xs_xor S t CI VDD VSS sg13g2_xor2_1
Xab_nand g1 A B VDD VSS sg13g2_nand2_1
Xci_nand g2 CI t VDD VSS sg13g2_nand2_1
Xco_nand CO g1 g2 VDD VSS sg13g2_nand2_1
.ends kit_fa_z
