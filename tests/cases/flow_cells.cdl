* three-cell stand-in for the kit's standard-cell CDL
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ENDS
.SUBCKT sg13g2_decap_4 VDD VSS
.ENDS
