* ucan_fa14_1: S = A^B^CI, CO = maj(A,B,CI), after the 14-transistor adder of An Efficient LSI
* Implementation of the Summation of Products in Convolution Operation for Binarized Neural Networks
* (Section II.D): a 4T XOR X = A^B, whose weak 0 (A = B = 0) is held by a conditional half keeper,
* and transmission-gate muxes SN = X ? CI : CIN and CON = X ? CIN : AN into static output inverters.
* The keeper (MN3 to MN5) is cut by the in-cell inverses AN and BN as soon as A or B rises, so a
* weak driver on A or B need not fight it. Chosen by the keeper study (doc/fa14_study.rst).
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
* conditional half keeper
* AN and BN cut it as soon as A or B rises.
MN3 X XN k1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 k1 AN k2 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN5 k2 BN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* input inverses
MN6 CIN CI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 CIN CI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN7 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 AN A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN8 BN B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 BN B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* sum, SN = X ? CI : CIN
MN9 SN X CI VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 SN XN CI VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN10 SN XN CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 SN X CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN11 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* carry, CON = X ? CIN : AN
MN12 CON X CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 CON XN CIN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN13 CON XN AN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 CON X AN VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN14 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
