* ama1_widths.cdl: bo_fa_ama1_1 with {sn} {sp} {inn} {inp} in place of the segment widths (um)
.SUBCKT bo_fa_ama1_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 S B VSS VSS sg13_lv_nmos m=1 w={sn}u l=130.00n ng=1
MN2 S A n1 VSS sg13_lv_nmos m=1 w={sn}u l=130.00n ng=1
MN3 n1 CI VSS VSS sg13_lv_nmos m=1 w={sn}u l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w={sp}u l=130.00n ng=1
MP2 p1 CI VDD VDD sg13_lv_pmos m=1 w={sp}u l=130.00n ng=1
MP3 S B p1 VDD sg13_lv_pmos m=1 w={sp}u l=130.00n ng=1
MN4 CO S VSS VSS sg13_lv_nmos m=1 w={inn}u l=130.00n ng=1
MP4 CO S VDD VDD sg13_lv_pmos m=1 w={inp}u l=130.00n ng=1
.ENDS
