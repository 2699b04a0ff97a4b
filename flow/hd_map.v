// The comparison run: vbblock's explicit vibiasrings cells as sky130_fd_sc_hd cells.
// hd has no Schmitt, lvt-at-0.4 V or ternary cells: Schmitt and lvt cells become the
// plain hd cell of the same function; the ternary cells are dropped (outputs tied low).
module vb__schmitt_buf_1 (input A, output X); sky130_fd_sc_hd__buf_1 u (.A(A), .X(X)); endmodule
module vb__schmitt_inv_1 (input A, output Y); sky130_fd_sc_hd__inv_1 u (.A(A), .Y(Y)); endmodule
module vb__conb (output HI, output LO); sky130_fd_sc_hd__conb_1 u (.HI(HI), .LO(LO)); endmodule
module vb__buf_8 (input A, output X); sky130_fd_sc_hd__buf_8 u (.A(A), .X(X)); endmodule
module vb__buf_2 (input A, output X); sky130_fd_sc_hd__buf_2 u (.A(A), .X(X)); endmodule
module vb__inv_2 (input A, output Y); sky130_fd_sc_hd__inv_2 u (.A(A), .Y(Y)); endmodule
module vb__inv_4 (input A, output Y); sky130_fd_sc_hd__inv_4 u (.A(A), .Y(Y)); endmodule
module vb__nand2_lvt_1 (input A, input B, output Y); sky130_fd_sc_hd__nand2_1 u (.A(A), .B(B), .Y(Y)); endmodule
module vb__inv_lvt_1 (input A, output Y); sky130_fd_sc_hd__inv_1 u (.A(A), .Y(Y)); endmodule
module vb__mux2_1 (input A0, input A1, input S, output X); sky130_fd_sc_hd__mux2_1 u (.A0(A0), .A1(A1), .S(S), .X(X)); endmodule
module vb__sti_1 (input A, output Y); assign Y = 1'b0; endmodule
module vb__pti_1 (input A, output Y); assign Y = 1'b0; endmodule
module vb__nti_1 (input A, output Y); assign Y = 1'b0; endmodule
module vb__sti_lvt_1 (input A, output Y); assign Y = 1'b0; endmodule
