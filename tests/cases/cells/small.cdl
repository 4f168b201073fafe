* Small CDL for the cell description tests (pins as in the kit, devices left out)

.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_a21oi_1 Y A1 A2 B1
+ VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_buf_8 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_mux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_ebufn_2 Z A TE_B VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_only_cdl Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_swapped_pininfo Y A VDD VSS
*.PININFO A:O Y:I VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_reordered Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT sg13g2_extra_port Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
