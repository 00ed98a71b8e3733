* ucan_ha_1: S = A^B, CO = A&B. S is a NOR2, NR = !(A|B), into an AOI21, S = !(A&B | NR), and CO a
* NAND2 and an inverter, the circuits of sg13g2_xor2_1 and sg13g2_and2_1. The AOI21's PMOS takes A
* or B from VDD before NR, which keeps its inner node charged. In the layout, left to right, the
* first strip holds the CO inverter, the NOR2's NMOS under the NAND2's PMOS and the AOI21's NMOS
* stack under the NOR2's PMOS stack, and the second the NAND2's NMOS stack under the AOI21's A and
* B PMOS, then the AOI21's NR pair. The NAND2, CO inverter PMOS and NR PMOS are wider than the
* kit's to pay for the longer input wires. The NOR2 NMOS are 0.80 um, because NR crosses the cell
* in this order. The AOI21's A and B PMOS are 1.06 um, the most that A's gate contacts on t4 allow.
.SUBCKT ucan_ha_1 CO S A B VDD VSS
*.PININFO A:I B:I CO:O S:O VDD:B VSS:B
MN0 CO CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 CN A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 NR A VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN4 NR B VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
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
