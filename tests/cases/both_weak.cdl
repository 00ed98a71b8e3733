* Node Z passes A through an NMOS when B is high (a weak 1) and C through a PMOS when B is low (a weak 0).
.SUBCKT both_weak Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Z B A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Z B C VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
