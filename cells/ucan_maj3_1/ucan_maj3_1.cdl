* ucan_maj3_1: X = maj(A,B,C), a mirror carry stage (CN = !maj) and an output inverter.
* The mirror stage is self-dual, so the PMOS network repeats the NMOS one: B-A in series,
* in parallel with C in series with A||B. Devices are in layout order, left to right.
.SUBCKT ucan_maj3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MN0 X CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 CN A n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 CN C n2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 n2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 n2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 X CN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 CN A p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 CN C p2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP5 p2 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
