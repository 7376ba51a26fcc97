* HC_LEAKL, written by hand for the leakage calculation on the second supply
.subckt HC_LEAKL Y A VDD VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u
X2 H VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 H VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 VDDL Y 1Meg
.ends HC_LEAKL
