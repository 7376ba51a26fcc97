* HC_SPLIT, written by hand for the energy calculation
.subckt HC_SPLIT Y A VDD VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 N A VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u
C0 N VSS 50f
.ends HC_SPLIT
