* An extracted-style sg13g2_xnor2_1 whose output port comes after its inputs
.subckt sg13g2_xnor2_1 A B Y VDD VSS
X0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X1 Y net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_xnor2_1
