* The 4T XOR of xor4.cdl with a one-device keeper, and a transmission-gate mux on X that passes AN or B.
.SUBCKT xor4_mux Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 X B A VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 X A B VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 X A n1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 XN X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 XN X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 X XN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 AN A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN5 M X AN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 M XN AN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN6 M XN B VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 M X B VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN7 Y M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y M VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
