* Candidate (b) with S forced high in state A B CI = 1 1 0
.subckt kit_fa_flip CO S A B CI VDD VSS
Xab_xor  ab A B VDD VSS sg13g2_xor2_1
Xs_xor   s0 ab CI VDD VSS sg13g2_xor2_1
Xs_or    S A B s0 VDD VSS sg13g2_a21o_1
Xab_nand g1 A B VDD VSS sg13g2_nand2_1
Xci_nand g2 CI ab VDD VSS sg13g2_nand2_1
Xco_nand CO g1 g2 VDD VSS sg13g2_nand2_1
.ends kit_fa_flip
