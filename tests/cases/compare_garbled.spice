* ucan_ha_1 with its ports right but a device card cut short and a width that is no number
.subckt ucan_ha_1 CO S A B VDD VSS
X0 S A VSS sg13_lv_nmos w=wide l=0.13u
X1 CO
.ends ucan_ha_1
