* LUISOLO_X1: isolation AND, Y = A & ISO_N, clamps Y low while ISO_N is low
.SUBCKT LUISOLO_X1 A ISO_N Y VDD VSS
*.PININFO A:I ISO_N:I Y:O VDD:B VSS:B
MMNA NET4 A MID VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MMNISO MID ISO_N VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MMPA NET4 A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MMPISO NET4 ISO_N VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MMNY Y NET4 VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MMPY Y NET4 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
.ENDS
