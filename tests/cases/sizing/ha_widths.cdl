* ha_widths.cdl: bo_ha_1 with {n} and {p} in place of the NMOS and PMOS widths
.SUBCKT bo_ha_1 CO S A B VDD VSS
*.PININFO A:I B:I CO:O S:O VDD:B VSS:B
MN1 cn A x1 VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN2 x1 B VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP1 cn A VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP2 cn B VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MN6 CO cn VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP6 CO cn VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MN3 sn A z1 VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN4 sn B z1 VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MN5 z1 cn VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP3 q1 A VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP4 sn B q1 VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MP5 sn cn VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
MN7 S sn VSS VSS sg13_lv_nmos m=1 w={n}n l=130.00n ng=1
MP7 S sn VDD VDD sg13_lv_pmos m=1 w={p}u l=130.00n ng=1
.ENDS
