*=======================================================================
* devices.cdl  Hand-written schematics for the transistor count tests
*=======================================================================

.SUBCKT demo_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT demo_nand2_2 Y A B VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos
+ m=2 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=2 w=1.12u l=130.00n ng=1
.ENDS

.subckt demo_buf X A VDD VSS
XN0 n A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 n A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 X n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=2 m=1
XP1 X n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2 m=1
.ends
