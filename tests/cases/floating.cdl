* Node Z is driven only through a transmission gate that B opens, so it floats while B is low.
.SUBCKT floating Y A B BN VDD VSS
*.PININFO A:I B:I BN:I Y:O VDD:B VSS:B
MN0 Z B A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Z BN A VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
