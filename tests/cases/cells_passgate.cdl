* pass-gate XOR: B reaches a drain, which the schematic rule refuses
.SUBCKT cells_passgate X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 an A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X an B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
