* An extracted-style netlist that holds another cell than the one the compare bench asks for
.subckt ucan_maj3_1 X A B C VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ucan_maj3_1
