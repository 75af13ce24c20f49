* free: hand-written test input in the schematic format of lustick/netlist.py
.SUBCKT free A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xmp Y A VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=3 m=1
Xmn Y A VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=3 m=1
.ENDS
