* Candidate: 4T XOR with a half keeper of eight minimum NMOS in series, A and B unbuffered.
.SUBCKT ucan_fa14_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* 4T XOR of A and B
MP0 X A B VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 X B A VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 X A n0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 n0 B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* reader
MN2 XN X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 XN X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* half keeper, 8 in series
MN3 X XN k1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 k1 XN k2 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN5 k2 XN k3 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN6 k3 XN k4 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN7 k4 XN k5 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN8 k5 XN k6 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN9 k6 XN k7 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN10 k7 XN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* input inverses
MN11 CIN CI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 CIN CI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN12 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 AN A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* sum, SN = X ? CI : CIN
MN13 SN X CI VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 SN XN CI VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN14 SN XN CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 SN X CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN15 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* carry, CON = X ? CIN : AN
MN16 CON X CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 CON XN CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN17 CON XN AN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 CON X AN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN18 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
