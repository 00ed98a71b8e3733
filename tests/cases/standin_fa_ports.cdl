* ucan_fa_1 with B and CI exchanged in its port list, as a schematic part of the stand-in
.SUBCKT ucan_fa_1 CO S A CI B VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN0 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
