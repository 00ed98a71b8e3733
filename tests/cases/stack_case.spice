* A NOR2 whose PMOS stack node p1 floats once B is high and A low, with 5 fF on p1
.subckt stack_case Y A B VDD VSS
xpb p1 B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpa Y A p1 VDD sg13_lv_pmos w=1.0u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
cp1 p1 VSS 5f
.ends stack_case
