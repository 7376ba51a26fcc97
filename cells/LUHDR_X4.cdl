* LUHDR_X4: header switch, VDD follows TVDD while SLEEP is low
.SUBCKT LUHDR_X4 SLEEP VDD TVDD VSS
*.PININFO SLEEP:I VDD:B TVDD:B VSS:B
MMP VDD SLEEP TVDD TVDD sg13_lv_pmos m=20 w=580.00n l=130.00n ng=1
.ENDS
