* lustick_case_inv: width of Xmp split from its value
.SUBCKT lustick_case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xmn Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xmp Y A VDD VDD sg13_lv_pmos w=
+ 1.4u l=0.13u ng=2 m=1
.ENDS
