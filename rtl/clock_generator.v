// -----------------------------------------------------------------------------
// clock_generator.v    switch phases of the sinc2 sampler, sg13g2 cells
// -----------------------------------------------------------------------------

module clock_generator (
    input  clk,
    input  rst_n,
    output int1,    output int1_b,
    output int2,    output int2_b,
    output intov,   output intov_b,
    output share1,  output share1_b,
    output share2,  output share2_b,
    output share12, output share12_b,
    output reset1,  output reset1_b,
    output reset2,  output reset2_b,
    output reset12, output reset12_b,
    output strobe,  output strobe_b
);

    wire clk_b, clk_late, clk_late_b, clk_slow, make_early, make_early_b, make, hold;
    wire rst_b, sample, sample_b, next_run, next_run_b, run, run_b;
    wire even_in, even_in_b, next_even, next_even_b;
    wire int2_next_off, halted, int2_in, int2_in_b, next_int2, next_int2_b;
    wire odd, intov_copy, held1, held2, share_select, valid, valid_b;

    // clocks of the phases
    sg13g2_inv_1    u_clk_b        (.Y(clk_b), .A(clk));
    sg13g2_inv_2    u_clk_late     (.Y(clk_late), .A(clk_b));
    sg13g2_inv_1    u_clk_late_b   (.Y(clk_late_b), .A(clk_late));
    sg13g2_nor2_2   u_make_early   (.Y(make_early), .A(clk_b), .B(clk_late_b));
    sg13g2_inv_1    u_make_early_b (.Y(make_early_b), .A(make_early));
    sg13g2_nor2_2   u_make         (.Y(make), .A(make_early_b), .B(clk_b));

    // Both inputs are tied, so clk_slow is a copy of clk that rises through two
    // PMOS in series: the resets open later at a rising edge of clk and close
    // no later at a falling one.
    sg13g2_nor2_2   u_clk_slow     (.Y(clk_slow), .A(clk_b), .B(clk_b));
    sg13g2_nor2_1   u_hold         (.Y(hold), .A(clk_slow), .B(clk_late));

    // rst_n sampled while clk is high, passed on while it is low; run state
    sg13g2_inv_1    u_rst_b        (.Y(rst_b), .A(rst_n));
    sg13g2_a21oi_1  u_sample_b     (.Y(sample_b), .A1(clk), .A2(rst_n), .B1(sample));
    sg13g2_a21oi_1  u_sample       (.Y(sample), .A1(clk), .A2(rst_b), .B1(sample_b));
    sg13g2_o21ai_1  u_next_run     (.Y(next_run), .A1(clk_late), .A2(sample_b), .B1(next_run_b));
    sg13g2_o21ai_1  u_next_run_b   (.Y(next_run_b), .A1(clk_late), .A2(sample), .B1(next_run));
    sg13g2_a21oi_1  u_run_b        (.Y(run_b), .A1(clk), .A2(next_run), .B1(run));
    sg13g2_a21oi_1  u_run          (.Y(run), .A1(clk), .A2(next_run_b), .B1(run_b));

    // current slot, two loads on each integration phase
    sg13g2_inv_1    u_odd          (.Y(odd), .A(intov));
    sg13g2_inv_1    u_intov_copy   (.Y(intov_copy), .A(odd));
    sg13g2_nor2_1   u_held2        (.Y(held2), .A(intov), .B(int2));
    sg13g2_a21oi_1  u_held1        (.Y(held1), .A1(int1), .A2(run), .B1(intov_copy));

    // next slot, loaded while clk is low
    sg13g2_nand2_1  u_even_in_b    (.Y(even_in_b), .A(next_run), .B(odd));
    sg13g2_inv_1    u_even_in      (.Y(even_in), .A(even_in_b));
    sg13g2_o21ai_1  u_next_even    (.Y(next_even), .A1(clk_late), .A2(even_in_b), .B1(next_even_b));
    sg13g2_o21ai_1  u_next_even_b  (.Y(next_even_b), .A1(clk_late), .A2(even_in), .B1(next_even));
    sg13g2_a21oi_1  u_int2_next_off (.Y(int2_next_off), .A1(int2), .A2(intov_copy), .B1(held2));
    sg13g2_nand2_1  u_halted       (.Y(halted), .A(run), .B(next_run));
    sg13g2_nor2_1   u_int2_in      (.Y(int2_in), .A(int2_next_off), .B(halted));
    sg13g2_inv_1    u_int2_in_b    (.Y(int2_in_b), .A(int2_in));
    sg13g2_o21ai_1  u_next_int2    (.Y(next_int2), .A1(clk_late), .A2(int2_in_b), .B1(next_int2_b));
    sg13g2_o21ai_1  u_next_int2_b  (.Y(next_int2_b), .A1(clk_late), .A2(int2_in), .B1(next_int2));

    // integration phases, each set by make and cleared by clk_late
    sg13g2_a21oi_1  u_intov_b (.Y(intov_b), .A1(next_even), .A2(make), .B1(intov));
    sg13g2_a21oi_1  u_intov   (.Y(intov), .A1(clk_late), .A2(next_even_b), .B1(intov_b));
    sg13g2_a21oi_1  u_int2_b  (.Y(int2_b), .A1(next_int2), .A2(make), .B1(int2));
    sg13g2_a21oi_1  u_int2    (.Y(int2), .A1(clk_late), .A2(next_int2_b), .B1(int2_b));
    sg13g2_a21oi_1  u_int1_b  (.Y(int1_b), .A1(next_int2_b), .A2(make), .B1(int1));
    sg13g2_a21oi_1  u_int1    (.Y(int1), .A1(clk_late), .A2(next_int2), .B1(int1_b));

    // shares
    sg13g2_nor2_1   u_share_select (.Y(share_select), .A(next_run_b), .B(next_even));
    sg13g2_nand3_1  u_share12_b (.Y(share12_b), .A(make_early), .B(share_select), .C(next_run));
    sg13g2_nand3_1  u_share1_b  (.Y(share1_b), .A(make_early), .B(share_select), .C(next_int2));
    sg13g2_nand3_1  u_share2_b  (.Y(share2_b), .A(make_early), .B(share_select), .C(next_int2_b));
    sg13g2_inv_1    u_share12   (.Y(share12), .A(share12_b));
    sg13g2_inv_1    u_share1    (.Y(share1), .A(share1_b));
    sg13g2_inv_1    u_share2    (.Y(share2), .A(share2_b));

    // resets in the low half of the odd slots and in the reset state, kept
    // across a rising edge while next_run is low
    sg13g2_o21ai_1  u_reset12_b (.Y(reset12_b), .A1(hold), .A2(next_run_b), .B1(odd));
    sg13g2_o21ai_1  u_reset1_b  (.Y(reset1_b), .A1(hold), .A2(next_run_b), .B1(held1));
    sg13g2_o21ai_1  u_reset2_b  (.Y(reset2_b), .A1(hold), .A2(next_run_b), .B1(held2));
    sg13g2_inv_1    u_reset12   (.Y(reset12), .A(reset12_b));
    sg13g2_inv_1    u_reset1    (.Y(reset1), .A(reset1_b));
    sg13g2_inv_1    u_reset2    (.Y(reset2), .A(reset2_b));

    // strobe with clk in the odd slots; share2 only once slot 2 has run
    sg13g2_nand2_1  u_valid         (.Y(valid), .A(int1), .B(valid_b));
    sg13g2_nand2_1  u_valid_b       (.Y(valid_b), .A(next_run), .B(valid));
    sg13g2_nand3_1  u_strobe_b      (.Y(strobe_b), .A(clk), .B(share_select), .C(valid));
    sg13g2_inv_1    u_strobe        (.Y(strobe), .A(strobe_b));

endmodule
