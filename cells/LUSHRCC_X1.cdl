* LUSHRCC_X1: regulated cross-coupled level shifter, A on VDDL to Y on VDD
.SUBCKT LUSHRCC_X1 A Y VDD VDDL VSS
*.PININFO A:I Y:O VDD:B VDDL:B VSS:B
MMp3 X1 Q2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMp5 Q3 Q1 X1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMp1 Q1 Q1 Q3 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMn1 Q1 A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMp4 X2 Q1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMp6 Q4 Q2 X2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMp2 Q2 Q2 Q4 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMn2 Q2 VDDL A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMp7 Y Q3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MMn3 Y Q1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
