* logic_row: every logic cell as drawn and mirrored left to right, abutted in one row
* Its inputs and outputs are left open; the row proves the abutment, the rails and the taps.
.subckt logic_row VDD VSS
XINV_1 inv_1_a inv_1_y VDD VSS inv_1
XINV_1_H inv_1_h_a inv_1_h_y VDD VSS inv_1
XINV_4 inv_4_a inv_4_y VDD VSS inv_4
XINV_4_H inv_4_h_a inv_4_h_y VDD VSS inv_4
XINV_DELAY inv_delay_a inv_delay_y VDD VSS inv_delay
XINV_DELAY_H inv_delay_h_a inv_delay_h_y VDD VSS inv_delay
XNAND2 nand2_a nand2_b nand2_y VDD VSS nand2
XNAND2_H nand2_h_a nand2_h_b nand2_h_y VDD VSS nand2
XNOR2 nor2_a nor2_b nor2_y VDD VSS nor2
XNOR2_H nor2_h_a nor2_h_b nor2_h_y VDD VSS nor2
XTG_LOGIC tg_logic_a tg_logic_b tg_logic_clk tg_logic_clkb VDD VSS tg_logic
XTG_LOGIC_H tg_logic_h_a tg_logic_h_b tg_logic_h_clk tg_logic_h_clkb VDD VSS tg_logic
XDFF dff_d dff_clk dff_q dff_qb VDD VSS dff
XDFF_H dff_h_d dff_h_clk dff_h_q dff_h_qb VDD VSS dff
.ends logic_row
