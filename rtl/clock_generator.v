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

    wire clk_b, make_n, hold_n, make, hold, make_early, hold_early, hold_buffered, hold_late_b, tie;
    wire share12_sel, share1_sel, share2_sel;
    wire next_run, run, run_b;
    wire next0_d, next1_d, carry, next0, next1, next1_b, slot0, slot1, slot0_b, slot1_b;
    wire int1_next, int1_now, int2_next, int2_now, intov_next, intov_now;
    wire int1_kept, int2_kept, intov_kept;
    wire int1_begin, int2_begin, intov_begin, int1_end, int2_end, intov_end;
    wire odd3_b, odd1_b, held12, held1, held2, kept12, kept1, kept2;
    wire strobe_any, set_valid, valid, valid_b;

    // make is the high half and hold the low half of clk, with a gap between
    // them at each edge: every phase that ends falls with hold or make, and
    // every phase that begins rises with make or hold after the gap. Each NOR
    // waits for a lightly loaded copy of the other clock, and the copies set
    // the gaps: one buffer after make at a falling edge, a buffer and two
    // inverters after hold at a rising edge, where the integration gates are
    // slower to open than the resets.
    sg13g2_inv_1    u_clk_b   (.Y(clk_b), .A(clk));
    sg13g2_nor2_2   u_make_n  (.Y(make_n), .A(clk_b), .B(hold_early));
    sg13g2_nor2_2   u_hold_n  (.Y(hold_n), .A(clk), .B(make_early));
    sg13g2_buf_2    u_make    (.X(make), .A(make_n));
    sg13g2_buf_2    u_hold    (.X(hold), .A(hold_n));
    sg13g2_buf_1    u_make_early (.X(make_early), .A(make_n));
    sg13g2_buf_1    u_hold_buffered (.X(hold_buffered), .A(hold_n));
    sg13g2_inv_1    u_hold_late_b   (.Y(hold_late_b), .A(hold_buffered));
    sg13g2_inv_1    u_hold_early    (.Y(hold_early), .A(hold_late_b));

    // rst_n sampled as hold begins (next_run), and passed on as make begins (run)
    sg13g2_tiehi    u_tie     (.L_HI(tie));
    sg13g2_dfrbpq_1 u_sync1   (.Q(next_run), .CLK(hold), .D(rst_n), .RESET_B(tie));
    sg13g2_dlhq_1   u_sync2   (.Q(run), .D(next_run), .GATE(make));
    sg13g2_inv_1    u_run_b   (.Y(run_b), .A(run));

    // slot counter: next slot loaded while hold is high, current slot while
    // make is high; both are slot 0 while run is low
    sg13g2_nor2b_1  u_next0_d (.Y(next0_d), .A(slot0), .B_N(run));
    sg13g2_xnor2_1  u_carry   (.Y(carry), .A(slot1), .B(slot0));
    sg13g2_nor2b_1  u_next1_d (.Y(next1_d), .A(carry), .B_N(run));
    sg13g2_dlhq_1   u_next0   (.Q(next0), .D(next0_d), .GATE(hold));
    sg13g2_dlhq_1   u_next1   (.Q(next1), .D(next1_d), .GATE(hold));
    sg13g2_dlhq_1   u_slot0   (.Q(slot0), .D(next0), .GATE(make));
    sg13g2_dlhq_1   u_slot1   (.Q(slot1), .D(next1), .GATE(make));
    sg13g2_inv_1    u_next1_b (.Y(next1_b), .A(next1));
    sg13g2_inv_1    u_slot0_b (.Y(slot0_b), .A(slot0));
    sg13g2_inv_1    u_slot1_b (.Y(slot1_b), .A(slot1));

    // integration phases of the next and the current slot
    sg13g2_nand2_1  u_int1_next  (.Y(int1_next), .A(next_run), .B(next1));
    sg13g2_nand2_1  u_int1_now   (.Y(int1_now), .A(run), .B(slot1));
    sg13g2_inv_1    u_int2_next  (.Y(int2_next), .A(int1_next));
    sg13g2_inv_1    u_int2_now   (.Y(int2_now), .A(int1_now));
    sg13g2_nor2b_1  u_intov_next (.Y(intov_next), .A(next0), .B_N(next_run));
    sg13g2_nor2b_1  u_intov_now  (.Y(intov_now), .A(slot0), .B_N(run));

    // an integration phase begins with make, ends with hold, and is kept
    // across an edge where it goes on; the phase is a NAND of its beginning
    // and its end, and its complement an inverter of it
    sg13g2_and2_1   u_int1_kept  (.X(int1_kept), .A(int1_next), .B(int1_now));
    sg13g2_and2_1   u_int2_kept  (.X(int2_kept), .A(int2_next), .B(int2_now));
    sg13g2_and2_1   u_intov_kept (.X(intov_kept), .A(intov_next), .B(intov_now));
    sg13g2_nand2_2  u_int1_begin (.Y(int1_begin), .A(int1_next), .B(make));
    sg13g2_a21oi_2  u_int1_end   (.Y(int1_end), .A1(int1_now), .A2(hold), .B1(int1_kept));
    sg13g2_nand2_2  u_int1_p     (.Y(int1), .A(int1_begin), .B(int1_end));
    sg13g2_nand2_2  u_int2_begin (.Y(int2_begin), .A(int2_next), .B(make));
    sg13g2_a21oi_2  u_int2_end   (.Y(int2_end), .A1(int2_now), .A2(hold), .B1(int2_kept));
    sg13g2_nand2_2  u_int2_p     (.Y(int2), .A(int2_begin), .B(int2_end));
    sg13g2_nand2_2  u_intov_begin (.Y(intov_begin), .A(intov_next), .B(make));
    sg13g2_a21oi_2  u_intov_end   (.Y(intov_end), .A1(intov_now), .A2(hold), .B1(intov_kept));
    sg13g2_nand2_2  u_intov_p     (.Y(intov), .A(intov_begin), .B(intov_end));

    // shares in make of the odd slots
    sg13g2_and2_1   u_share12_sel (.X(share12_sel), .A(next_run), .B(next0));
    sg13g2_and3_1   u_share1_sel  (.X(share1_sel), .A(next_run), .B(next0), .C(next1));
    sg13g2_and3_1   u_share2_sel  (.X(share2_sel), .A(next_run), .B(next0), .C(next1_b));
    sg13g2_nand2_2  u_share12_b   (.Y(share12_b), .A(make), .B(share12_sel));
    sg13g2_nand2_2  u_share1_b    (.Y(share1_b), .A(make), .B(share1_sel));
    sg13g2_nand2_2  u_share2_b    (.Y(share2_b), .A(make), .B(share2_sel));

    // resets in hold of the odd slots, and always while run is low; after an
    // assertion a reset that is on stays on, and the others close with make,
    // after the integration phases have opened
    sg13g2_nand2_1  u_held12  (.Y(held12), .A(run), .B(slot0_b));
    sg13g2_nand2_1  u_odd3_b  (.Y(odd3_b), .A(slot0), .B(slot1));
    sg13g2_nand2_1  u_odd1_b  (.Y(odd1_b), .A(slot0), .B(slot1_b));
    sg13g2_nand2_1  u_held1   (.Y(held1), .A(run), .B(odd3_b));
    sg13g2_nand2_1  u_held2   (.Y(held2), .A(run), .B(odd1_b));
    sg13g2_nor2b_1  u_kept12  (.Y(kept12), .A(next_run), .B_N(held12));
    sg13g2_nor2b_1  u_kept1   (.Y(kept1), .A(next_run), .B_N(held1));
    sg13g2_nor2b_1  u_kept2   (.Y(kept2), .A(next_run), .B_N(held2));
    sg13g2_a21oi_2  u_reset12_b (.Y(reset12_b), .A1(hold), .A2(held12), .B1(kept12));
    sg13g2_a21oi_2  u_reset1_b  (.Y(reset1_b), .A1(hold), .A2(held1), .B1(kept1));
    sg13g2_a21oi_2  u_reset2_b  (.Y(reset2_b), .A1(hold), .A2(held2), .B1(kept2));

    // strobe rises and falls with clk, ahead of the shares; the first share2
    // after a release holds a partial window, so strobe waits for slot 3 (valid)
    sg13g2_or2_1    u_strobe_any (.X(strobe_any), .A(next1), .B(valid));
    sg13g2_nand4_1  u_strobe_b   (.Y(strobe_b), .A(clk), .B(next_run), .C(next0), .D(strobe_any));

    // valid: set in slot 3, cleared while run is low
    sg13g2_nor2_1   u_set_valid (.Y(set_valid), .A(odd3_b), .B(run_b));
    sg13g2_nor2_1   u_valid     (.Y(valid), .A(run_b), .B(valid_b));
    sg13g2_nor2_1   u_valid_b   (.Y(valid_b), .A(set_valid), .B(valid));

    // the other output of each phase, from an inverter that feeds its driver
    sg13g2_inv_2    u_int1_b  (.Y(int1_b), .A(int1));
    sg13g2_inv_2    u_int2_b  (.Y(int2_b), .A(int2));
    sg13g2_inv_2    u_intov_b (.Y(intov_b), .A(intov));
    sg13g2_inv_2    u_share1  (.Y(share1), .A(share1_b));
    sg13g2_inv_2    u_share2  (.Y(share2), .A(share2_b));
    sg13g2_inv_2    u_share12 (.Y(share12), .A(share12_b));
    sg13g2_inv_2    u_reset1  (.Y(reset1), .A(reset1_b));
    sg13g2_inv_2    u_reset2  (.Y(reset2), .A(reset2_b));
    sg13g2_inv_2    u_reset12 (.Y(reset12), .A(reset12_b));
    sg13g2_inv_1    u_strobe  (.Y(strobe), .A(strobe_b));

endmodule
