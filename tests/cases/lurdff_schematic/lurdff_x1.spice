* LURDFF_X1 schematic netlist, the ngspice form of the cell's CDL

.subckt LURDFF_X1 D CLK RESET_B SAVE RESTORE Q Q_N VDD TVDD VSS

* clock inverters
XMMN1 clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMMP1 clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMMN2 clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMMP2 clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* master input gate
XMMN3 m1 clkn D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMMP3 m1 clkp D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* master NAND with RESET_B
XMMN4 m2 m1 mnand VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMMN5 mnand RESET_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMMP4 m2 m1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMMP5 m2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* master keeper
XMMN6 mkeepn m2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMN7 m1 clkp mkeepn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMP6 mkeepp m2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMMP7 m1 clkn mkeepp VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* slave input gate
XMMN8 s1 clkp m2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMMP8 s1 clkn m2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* slave inverter
XMMN9 s2 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMMP9 s2 s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* slave keeper, NAND of s2 and RESET_B
XMMN10 s1 clkn skeepn1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMN11 skeepn1 s2 skeepn2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMN12 skeepn2 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMP10 s1 clkp skeepp VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMMP11 skeepp s2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMMP12 skeepp RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* outputs
XMMN13 Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMMP13 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMMN14 Q_N s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMMP14 Q_N s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* balloon latch
XMMN15 bal baln VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMP15 bal baln TVDD TVDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMMN16 baln bal VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMMP16 baln bal TVDD TVDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* balloon write
XMMN17 bal SAVE save1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMMN18 save1 s1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMMN19 baln SAVE save2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMMN20 save2 s2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* slave restore
XMMN21 s1 RESTORE restore1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMMN22 restore1 bal VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMMN23 s2 RESTORE restore2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMMN24 restore2 baln VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends LURDFF_X1
