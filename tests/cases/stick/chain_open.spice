* chain_open: hand-written test input in the schematic format of lustick/netlist.py
.SUBCKT chain_open A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xmp1 mid A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
Xmn1 mid A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xmp2 Y mid VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
Xmn2 Y mid VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ENDS
