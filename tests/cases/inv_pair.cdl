* Two bare inverters for the strip and break tests; W_N1, W_P1, W_N2 and W_P2 are replaced by the test.
.SUBCKT inv_pair Y Z A B VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=W_N1 l=130.00n ng=1
MN1 Z B VSS VSS sg13_lv_nmos m=1 w=W_N2 l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=W_P1 l=130.00n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=W_P2 l=130.00n ng=1
.ENDS
