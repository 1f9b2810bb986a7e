*=======================================================================
* bo_fa_1.cdl  Mirror full adder, 28 transistors
*=======================================================================

.SUBCKT bo_fa_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 x1 B VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN2 cn A x1 VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN3 x2 A VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN4 x2 B VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN5 cn CI x2 VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MP2 cn A p1 VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MP5 cn CI p2 VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MN6 z1 A VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN7 z1 B VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN8 z1 CI VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN9 sn cn z1 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN10 z3 A VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN11 z2 B z3 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN12 sn CI z2 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP6 q1 A VDD VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP7 q1 B VDD VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP8 q1 CI VDD VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP9 sn cn q1 VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP10 q3 A VDD VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP11 q2 B q3 VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP12 sn CI q2 VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN13 CO cn VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MP13 CO cn VDD VDD sg13_lv_pmos m=1 w=860.00n l=130.00n ng=1
MN14 S sn VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP14 S sn VDD VDD sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
.ENDS
