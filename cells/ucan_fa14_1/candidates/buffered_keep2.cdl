* Candidate: A and B buffered into the 4T XOR, a half keeper of two minimum NMOS in series.
.SUBCKT ucan_fa14_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* input buffers, A and B drive gates only
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* 4T XOR of AN and BN
MP2 X AN BN VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 X BN AN VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 X AN n0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 n0 BN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* reader
MN4 XN X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 XN X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* half keeper, 2 in series
MN5 X XN k1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN6 k1 XN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* input inverses
MN7 CIN CI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 CIN CI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* sum, SN = X ? CI : CIN
MN8 SN X CI VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 SN XN CI VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN9 SN XN CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 SN X CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN10 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* carry, CON = X ? CIN : AN
MN11 CON X CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 CON XN CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN12 CON XN AN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 CON X AN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN13 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
