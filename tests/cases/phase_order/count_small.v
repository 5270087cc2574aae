// -----------------------------------------------------------------------------
// count_small.v    five kit cells for the count by hand
// -----------------------------------------------------------------------------

module count_small (
    input  clk,
    input  d,
    output q,
    output y
);

    wire d_b, q_b, q_drive;

    /* inverters */
    sg13g2_inv_1    u_d_b    (.Y(d_b), .A(d));
    sg13g2_inv_1    u_q_b    (.Y(q_b), .A(q));

    sg13g2_nand2_1  u_drive  (.Y(q_drive), .A(d_b), .B(q_b));
    sg13g2_dfrbpq_1 u_flop   (.Q(q), .CLK(clk), .D(q_drive), .RESET_B(d));
    sg13g2_inv_16   u_buffer (.Y(y), .A(q_b));

endmodule
