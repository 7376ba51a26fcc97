* LUSHRCC_X1 schematic netlist

.subckt LUSHRCC_X1 A Y VDD VDDL VSS
+ wn1=0.60u wn2=0.60u wn3=0.30u wp12=0.30u wp34=0.30u wp56=0.30u wp7=0.50u

* left branch
XMp3 X1 Q2 VDD VDD sg13_lv_pmos w={wp34} l=0.13u ng=1
XMp5 Q3 Q1 X1 VDD sg13_lv_pmos w={wp56} l=0.13u ng=1
XMp1 Q1 Q1 Q3 VDD sg13_lv_pmos w={wp12} l=0.13u ng=1
XMn1 Q1 A VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1

* right branch
* Mn2 sees the complement of A at its source, with its gate on VDDL.
XMp4 X2 Q1 VDD VDD sg13_lv_pmos w={wp34} l=0.13u ng=1
XMp6 Q4 Q2 X2 VDD sg13_lv_pmos w={wp56} l=0.13u ng=1
XMp2 Q2 Q2 Q4 VDD sg13_lv_pmos w={wp12} l=0.13u ng=1
XMn2 Q2 VDDL A VSS sg13_lv_nmos w={wn2} l=0.13u ng=1

* split-input output inverter
XMp7 Y Q3 VDD VDD sg13_lv_pmos w={wp7} l=0.13u ng=1
XMn3 Y Q1 VSS VSS sg13_lv_nmos w={wn3} l=0.13u ng=1
.ends LUSHRCC_X1
