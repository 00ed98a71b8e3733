* ucan_ha_1: S = A^B, CO = A&B. NR = !(A|B) is a NOR2 and S = !(A&B | NR) an AOI21, two stages as in
* sg13g2_xor2_1, with the AOI21's PMOS taking A or B from VDD and then NR, so that its inner node
* stays charged. CO is a NAND2 and an inverter. Devices are in layout order, left to right:
* inverter CO and NAND2, then NOR2 NMOS under the AOI21's A and B PMOS, the AOI21's A and B NMOS
* under the NOR2 PMOS, and the AOI21's NR pair.
.SUBCKT ucan_ha_1 CO S A B VDD VSS
*.PININFO A:I B:I CO:O S:O VDD:B VSS:B
MN0 CO CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 CN A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 NR A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 NR B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 S B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 S NR VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 CO CN VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP1 CN B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 CN A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 p1 A VDD VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MP4 p1 B VDD VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MP5 p2 A VDD VDD sg13_lv_pmos m=1 w=1.05u l=130.00n ng=1
MP6 NR B p2 VDD sg13_lv_pmos m=1 w=1.05u l=130.00n ng=1
MP7 S NR p1 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
.ENDS
