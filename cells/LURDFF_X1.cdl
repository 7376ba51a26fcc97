* LURDFF_X1: retention D flip-flop with active-low reset, balloon latch on TVDD
.SUBCKT LURDFF_X1 D CLK RESET_B SAVE RESTORE Q Q_N VDD TVDD VSS
*.PININFO D:I CLK:I RESET_B:I SAVE:I RESTORE:I Q:O Q_N:O VDD:B TVDD:B VSS:B
* clock inverters
MMN1 clkn CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MMP1 clkn CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MMN2 clkp clkn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MMP2 clkp clkn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master input gate
MMN3 m1 clkn D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MMP3 m1 clkp D VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master NAND with RESET_B
MMN4 m2 m1 mnand VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MMN5 mnand RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MMP4 m2 m1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MMP5 m2 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master keeper
MMN6 mkeepn m2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMN7 m1 clkp mkeepn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMP6 mkeepp m2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMP7 m1 clkn mkeepp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave input gate
MMN8 s1 clkp m2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MMP8 s1 clkn m2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave inverter
MMN9 s2 s1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MMP9 s2 s1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave keeper, NAND of s2 and RESET_B
MMN10 s1 clkn skeepn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMN11 skeepn1 s2 skeepn2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMN12 skeepn2 RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMP10 s1 clkp skeepp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMP11 skeepp s2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMP12 skeepp RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* outputs
MMN13 Q s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MMP13 Q s1 VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MMN14 Q_N s2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MMP14 Q_N s2 VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
* balloon latch
MMN15 bal baln VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMP15 bal baln TVDD TVDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MMN16 baln bal VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MMP16 baln bal TVDD TVDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* balloon write
MMN17 bal SAVE save1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN18 save1 s1 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN19 baln SAVE save2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN20 save2 s2 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* slave restore
MMN21 s1 RESTORE restore1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN22 restore1 bal VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN23 s2 RESTORE restore2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MMN24 restore2 baln VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
