* The 4T XOR of xor4.cdl with a half keeper of three minimum NMOS in series, gated by the reader.
.SUBCKT xor4_stack Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 X B A VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 X A B VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 X A n1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 X Y k1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 k1 Y k2 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN5 k2 Y VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
