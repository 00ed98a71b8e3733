* ucan_ha_1: S = A^B, CO = A&B. CN = !(A&B) is a NAND2, SN = !((A|B)&CN) = !(A^B) is an OAI21 on
* A, B and CN, and an output inverter on each (the sizes of sg13g2_inv_1). Of the static circuits
* with both outputs from inverters this has the fewest devices (14); doc/layout_rules.rst gives the
* comparison. Devices are in layout order, left to right: output inverter CO, NAND2, then the
* OAI21 and inverter S. The OAI21's A and B NMOS are wider, so that SN's contact between them
* sits on a track above the n2 strap that runs under it.
.SUBCKT ucan_ha_1 CO S A B VDD VSS
*.PININFO A:I B:I CO:O S:O VDD:B VSS:B
MN0 CO CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 CN B n1 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN3 SN A n2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 SN B n2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 n2 CN VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN6 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 CO CN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 CN A VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP2 CN B VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP3 p1 A VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP4 SN B p1 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP5 SN CN VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP6 S SN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
