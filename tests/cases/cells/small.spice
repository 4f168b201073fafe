* Small SPICE netlist for the cell description tests (ports as in the kit, devices left out)

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends

.subckt sg13g2_a21oi_1 Y A1 A2
+ B1 VDD VSS
.ends

.subckt sg13g2_buf_8 X A VDD VSS
.ends

.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends

.subckt sg13g2_xor2_1 X A B VDD VSS
.ends

.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends

.subckt sg13g2_only_spice Y A VDD VSS
.ends

.subckt sg13g2_reordered A Y VDD VSS
.ends

.subckt sg13g2_extra_port Y A VDD VSS VNW
.ends
