* A bare inverter for the row-placement tests; W_N and W_P are replaced by the test.
.SUBCKT inv_rows Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=W_N l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=W_P l=130.00n ng=1
.ENDS
