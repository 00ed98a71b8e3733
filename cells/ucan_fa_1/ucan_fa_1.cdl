* ucan_fa_1: S = A^B^CI, CO = maj(A,B,CI). A 24-device mirror adder, CON = !maj(A,B,CI) and
* SN = !(A&B&CI | CON&(A|B|CI)), and an output inverter on each (the sizes of sg13g2_inv_1).
* Both mirror stages are self-dual, so each PMOS network repeats its NMOS one. Devices are in
* layout order, left to right: output inverter CO, carry stage, then sum stage and inverter S.
* The carry stage (NMOS 0.61, PMOS 1.00) and MP6 to MP8 (1.00) are widened so that S is no
* slower than its kit composition (two sg13g2_xor2_1, sg13g2_a22oi_1, sg13g2_inv_1).
.SUBCKT ucan_fa_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN0 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=610.00n l=130.00n ng=1
MN2 CON B n1 VSS sg13_lv_nmos m=1 w=610.00n l=130.00n ng=1
MN3 CON CI n2 VSS sg13_lv_nmos m=1 w=610.00n l=130.00n ng=1
MN4 n2 A VSS VSS sg13_lv_nmos m=1 w=610.00n l=130.00n ng=1
MN5 n2 B VSS VSS sg13_lv_nmos m=1 w=610.00n l=130.00n ng=1
MN6 n5 A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN7 n5 B VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN8 n5 CI VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN9 SN CON n5 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN10 SN B n4 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN11 n4 CI n3 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN12 n3 A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN13 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 CO CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 CON B p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 CON CI p2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP5 p2 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP6 p5 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP7 p5 B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP8 p5 CI VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP9 SN CON p5 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP10 SN B p4 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP11 p4 CI p3 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP12 p3 A VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP13 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
