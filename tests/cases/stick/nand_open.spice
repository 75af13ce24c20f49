* nand_open: hand-written test input in the schematic format of lustick/netlist.py
.SUBCKT nand_open A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Xpa Y A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
Xpb Y B VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
Xna Y A mid VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xnb mid B VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ENDS
