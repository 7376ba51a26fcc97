* HC_LEAK, written by hand for the leakage calculation
.subckt HC_LEAK Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 VDD Y 1Meg
.ends HC_LEAK
