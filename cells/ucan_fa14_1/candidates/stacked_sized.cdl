* Candidate: stacked_drawn with a 0.42 um NMOS and 0.64 um PMOS carry mux and 0.64 um pull-up PMOS,
* which drive CON's wiring in the drawn cell.
.SUBCKT ucan_fa14_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* input buffers, A and B drive gates only
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* 4T XOR of AN and BN
MP2 X AN BN VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 X BN AN VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X AN n0 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 n0 BN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* reader
MN4 XN X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 XN X VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* input-gated restore, on only with A = B = 1
MN13 X B nr VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 nr A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* input inverses
MN6 CIN CI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 CIN CI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* sum, SN = X ? CI : CIN
MN7 SN X CI VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 SN XN CI VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN8 SN XN CIN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 SN X CIN VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 S SN VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP8 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* carry, CON = X ? CIN : (A & B ? 0 : !A & !B ? 1 : open)
MN10 CON X CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 CON XN CIN VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN14 CON B cn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 cn A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 CON B cp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP10 cp A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN12 CO CON VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP11 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
