* maj3_widths.cdl: bo_maj3_1 with {n} and {p} in place of the NMOS and PMOS widths
.SUBCKT bo_maj3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MN1 x1 B VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN2 cn A x1 VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN3 x2 A VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN4 x2 B VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN5 cn C x2 VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP2 cn A p1 VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP5 cn C p2 VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MN6 X cn VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP6 X cn VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
.ENDS
