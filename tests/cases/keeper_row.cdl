* An inverter, an NMOS-only half keeper and a second inverter, for the row tests of a column
* without a PMOS; W_K is replaced by the test.
.SUBCKT keeper_row Y Z A VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y Z VSS VSS sg13_lv_nmos m=1 w=W_K l=130.00n ng=1
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 Z Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
