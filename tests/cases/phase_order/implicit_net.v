// -----------------------------------------------------------------------------
// implicit_net.v    clock generator with a misspelt net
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

    wire clk_b, ph1, ph2, tie;
    wire sync1, sync2, run, run_b;
    wire next0, next1, carry, master0, master1, count0, count1;
    wire count0_b, count1_b, master1_b;
    wire int2_next, int1_next_b;
    wire early_b, settled_b;
    wire share_b, valid_any;
    wire low_b, low, end1_b, end2_b, set_valid, valid, valid_b;

    // non-overlapping halves of clk; each waits for the other half's switches to open
    sg13g2_inv_1    u_clk_b   (.Y(clk_b), .A(clk));
    sg13g2_nor3_1   u_ph1     (.Y(ph1), .A(clk_b), .B(ph2), .C(low));
    sg13g2_nor3_1   u_ph2     (.Y(ph2), .A(clk), .B(ph1), .C(share12));

    // rst_n sampled as the low half begins, released at the next high half
    sg13g2_tiehi    u_tie     (.L_HI(tie));
    sg13g2_dfrbpq_1 u_sync1   (.Q(sync1), .CLK(ph2), .D(rst_n), .RESET_B(tie));
    sg13g2_dlhq_1   u_sync2   (.Q(sync2), .D(sync1), .GATE(ph1));
    sg13g2_nand2_1  u_run_b   (.Y(run_b), .A(sync1), .B(sync2));
    sg13g2_inv_1    u_run     (.Y(run), .A(run_b));

    // slot counter, master latches open in the low half and slaves in the high half;
    // it holds slot 3 while sync1 is low, so the release starts slot 0
    sg13g2_nand2_1  u_next0   (.Y(next0), .A(sync1), .B(count_0));
    sg13g2_xnor2_1  u_carry   (.Y(carry), .A(count1), .B(count0));
    sg13g2_nand2_1  u_next1   (.Y(next1), .A(sync1), .B(carry));
    sg13g2_dlhq_1   u_master0 (.Q(master0), .D(next0), .GATE(ph2));
    sg13g2_dlhq_1   u_master1 (.Q(master1), .D(next1), .GATE(ph2));
    sg13g2_dlhq_1   u_count0  (.Q(count0), .D(master0), .GATE(ph1));
    sg13g2_dlhq_1   u_count1  (.Q(count1), .D(master1), .GATE(ph1));
    sg13g2_inv_1    u_count0_b  (.Y(count0_b), .A(count0));
    sg13g2_inv_1    u_count1_b  (.Y(count1_b), .A(count1));
    sg13g2_inv_1    u_master1_b (.Y(master1_b), .A(master1));

    // integration: int1 and int2 exclude each other
    sg13g2_nand2_1  u_int1_next_b (.Y(int1_next_b), .A(count1), .B(run));
    sg13g2_inv_1    u_int2_next (.Y(int2_next), .A(int1_next_b));
    sg13g2_nor2_1   u_int1    (.Y(int1), .A(int2_next), .B(int2));
    sg13g2_nor2_1   u_int2    (.Y(int2), .A(int1_next_b), .B(int1));

    // intov closes once the int phase of its slot has taken over, and no reset is on
    sg13g2_nand2_1  u_early_b (.Y(early_b), .A(run), .B(count0_b));
    sg13g2_a22oi_1  u_settled (.Y(settled_b), .A1(int1), .A2(master1_b), .B1(int2), .B2(master1));
    sg13g2_nor3_1   u_intov   (.Y(intov), .A(early_b), .B(settled_b), .C(reset12));

    // shares in the high half of the odd slots, after intov has opened
    sg13g2_nand3_1  u_share_b (.Y(share_b), .A(ph1), .B(master0), .C(run));
    sg13g2_nor2_1   u_share12 (.Y(share12), .A(share_b), .B(intov));
    sg13g2_and2_1   u_share1  (.X(share1), .A(share12), .B(int2));
    sg13g2_and2_1   u_share2  (.X(share2), .A(share12), .B(int1));

    // strobe falls with clk, ahead of the shares; the first share2 after release
    // holds a partial window, so strobe waits for the first reset1 (valid)
    sg13g2_or2_1    u_valid_any (.X(valid_any), .A(int2), .B(valid));
    sg13g2_nand4_1  u_strobe_b  (.Y(strobe_b), .A(clk), .B(master0), .C(run), .D(valid_any));
    sg13g2_inv_1    u_strobe    (.Y(strobe), .A(strobe_b));

    // resets in the low half of the odd slots, all on while run is low
    sg13g2_nand3_1  u_low_b   (.Y(low_b), .A(ph2), .B(run), .C(count0));
    sg13g2_inv_1    u_low     (.Y(low), .A(low_b));
    sg13g2_nand2_1  u_end1_b  (.Y(end1_b), .A(low), .B(count1));
    sg13g2_nand2_1  u_end2_b  (.Y(end2_b), .A(low), .B(count1_b));
    sg13g2_nand2_1  u_reset1  (.Y(reset1), .A(run), .B(end1_b));
    sg13g2_a21oi_1  u_reset2  (.Y(reset2), .A1(run), .A2(end2_b), .B1(int2));
    sg13g2_a21oi_1  u_reset12 (.Y(reset12), .A1(run), .A2(low_b), .B1(intov));

    // valid: set by the first reset1 after release, cleared while run is low
    sg13g2_inv_1    u_set_valid (.Y(set_valid), .A(end1_b));
    sg13g2_nor2_1   u_valid   (.Y(valid), .A(run_b), .B(valid_b));
    sg13g2_nor2_1   u_valid_b (.Y(valid_b), .A(set_valid), .B(valid));

    // complements
    sg13g2_inv_1    u_int1_b    (.Y(int1_b), .A(int1));
    sg13g2_inv_1    u_int2_b    (.Y(int2_b), .A(int2));
    sg13g2_inv_1    u_intov_b   (.Y(intov_b), .A(intov));
    sg13g2_inv_1    u_share1_b  (.Y(share1_b), .A(share1));
    sg13g2_inv_1    u_share2_b  (.Y(share2_b), .A(share2));
    sg13g2_inv_1    u_share12_b (.Y(share12_b), .A(share12));
    sg13g2_inv_1    u_reset1_b  (.Y(reset1_b), .A(reset1));
    sg13g2_inv_1    u_reset2_b  (.Y(reset2_b), .A(reset2));
    sg13g2_inv_1    u_reset12_b (.Y(reset12_b), .A(reset12));

endmodule
