* tall_cap: hand-written test input in the schematic format of lustick/netlist.py
.SUBCKT tall_cap A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xmp Y A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
Xmn Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xmc VDD Y VDD VDD sg13_lv_pmos w=1.07u l=0.5u ng=1 m=1
.ENDS
