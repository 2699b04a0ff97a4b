// vbblock: the test block P&R'd with the vibiasrings library (issue 8).
// A programmable clock divider built from vb__dfrtp_1, a 4-bit accumulator as a small
// datapath, and one instance of each cell synthesis would not pick by itself: the
// Schmitt input stages, the near-threshold lvt gates, the tie cell, the transmission-gate
// mux, the strong buffer and the four ternary inverters (which the flow places in the
// isolated p-well island, docs/bias.md; their outputs go straight to pins for probing).
`default_nettype none
module vbblock (
    input  wire       clk_in,    // through vb__schmitt_buf_1
    input  wire       rst_in,    // active high, through vb__schmitt_inv_1
    input  wire [3:0] div,       // divide the clock by 2 * (div + 1)
    input  wire [3:0] b,         // accumulator addend
    input  wire       en,
    input  wire       sel,
    output wire       clk_div,   // divided clock, through vb__buf_8
    output reg  [3:0] acc,
    output wire       lv_out,    // near-threshold path: nand2_lvt_1 -> buf_2 -> inv_lvt_1
    output wire       mux_out,   // through vb__buf_2
    output wire       clk_div_n, // vb__inv_2, and vb__inv_4 back to clk_div's phase
    output wire       clk_div_p,
    output wire       t_sti, t_pti, t_nti, t_stil   // ternary cells (island)
);
    wire clk, rst_n, tie_hi, tie_lo, lv_n, lv_nb, mux_x;
    vb__schmitt_buf_1 u_clkin (.A(clk_in), .X(clk));
    vb__schmitt_inv_1 u_rstin (.A(rst_in), .Y(rst_n));
    vb__conb          u_tie   (.HI(tie_hi), .LO(tie_lo));

    // divider: count to div, toggle
    reg [3:0] cnt;
    reg       tog;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin cnt <= 4'd0; tog <= 1'b0; end
        else if (cnt == div) begin cnt <= 4'd0; tog <= ~tog; end
        else cnt <= cnt + 4'd1;
    vb__buf_8 u_clkout (.A(tog), .X(clk_div));

    // datapath: accumulate b on the divided clock's enable
    always @(posedge clk or negedge rst_n)
        if (!rst_n) acc <= 4'd0;
        else if (en & (cnt == div)) acc <= acc + b;

    // explicit cells
    // nand2_lvt_1 (sized for 0.4 V) rises from A in 0.41 ns into 0.5 fF and passes
    // max_transition (0.5 ns, tt) at about 4.5 fF: it drives one small input beside it,
    // and buf_2 drives inv_lvt_1's 18 fF input
    vb__nand2_lvt_1 u_lvn  (.A(en), .B(tog), .Y(lv_n));
    vb__buf_2       u_lvb  (.A(lv_n), .X(lv_nb));
    vb__inv_lvt_1   u_lvi  (.A(lv_nb), .Y(lv_out));
    vb__mux2_1      u_mux  (.A0(acc[3]), .A1(tie_hi), .S(sel), .X(mux_x));
    vb__buf_2       u_mbuf (.A(mux_x), .X(mux_out));
    vb__inv_2       u_inv2 (.A(tog), .Y(clk_div_n));
    vb__inv_4       u_inv4 (.A(clk_div_n), .Y(clk_div_p));
    vb__sti_1       u_sti  (.A(cnt[0]), .Y(t_sti));
    vb__pti_1       u_pti  (.A(cnt[1]), .Y(t_pti));
    vb__nti_1       u_nti  (.A(cnt[2]), .Y(t_nti));
    vb__sti_lvt_1   u_stil (.A(tie_lo), .Y(t_stil));
endmodule
`default_nettype wire
