*=======================================================================
* bo_fa_ama1_1.cdl  Approximate mirror adder AMA1, 12 transistors
*=======================================================================

.SUBCKT bo_fa_ama1_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 cn B VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 cn A n1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN3 n1 CI VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MP2 p1 CI VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MP3 cn B p1 VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN4 CO cn VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP4 CO cn VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MN5 sn cn VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP5 sn cn VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MN6 S sn VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP6 S sn VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
.ENDS
