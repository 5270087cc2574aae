// -----------------------------------------------------------------------------
// single_pin.v    small.v with a net of one pin that is no port
// -----------------------------------------------------------------------------

module small (
    input  a,
    input  b,
    output y,
    output y_b
);

    wire n1, n2, n3;

    sg13g2_inv_1   u_n1  (.Y(n1), .A(a));
    sg13g2_or2_1   u_n2  (.X(n2), .A(n1), .B(b));
    sg13g2_nand4_1 u_y   (.Y(y), .A(n2), .B(n1), .C(a), .D(b));
    sg13g2_inv_1   u_y_b (.Y(y_b), .A(n3));

endmodule
