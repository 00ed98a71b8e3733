* A pull-up on A and a pull-down on B share Y, so A = 0 with B = 1 joins the rails.
.SUBCKT short Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
