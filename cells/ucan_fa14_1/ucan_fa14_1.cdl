* ucan_fa14_1: S = A^B^CI, CO = maj(A,B,CI), after the 14-transistor adder of An Efficient LSI
* Implementation of the Summation of Products in Convolution Operation for Binarized Neural Networks
* (Section II.D): a 4T XOR X = AN^BN of in-cell inverses of A and B, and transmission-gate muxes
* SN = X ? CI : CIN and CON = X ? CIN : (A = B) into static output inverters. With A = B = 1 the
* XOR's PMOS pair passes a weak 0, and an input-gated restore, two NMOS in series from X to VSS
* gated by A and B, pulls X to VSS. It conducts only in that state, so in no settled state does X
* sit at a weak level or the restore fight the pass pair (UCAN architecture, Delay of a kept node
* at cold). The carry's A = B side is two input-gated stacks on CON, which pull it to VSS with
* A = B = 1 and to VDD with A = B = 0 and let go as soon as A or B leaves that state, so CON
* waits for X to select CIN instead of following AN ahead of X. A and B drive gates only; CI drives
* the sum mux's diffusion. Sizes from the ucan_fa14_1 circuit study.
.SUBCKT ucan_fa14_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* input inverses, A and B drive gates only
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
* carry, CON = X ? CIN : the A = B stacks
MN10 CON X CIN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 CON XN CIN VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN14 CON B cn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 cn A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 CON B cp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP10 cp A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN12 CO CON VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP11 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
