// The timed path of issue 14. The victim net runs from the launching flop to the capturing one, and the aggressor net
// from its buffer to a third flop. Net and instance names are those of the SPEF that `aglitch spef` writes.

module timed_path (clk, reset_b, d, aggressor_in, q);
    input clk;
    input reset_b;
    input d;
    input aggressor_in;
    output q;

    wire victim;
    wire aggressor;

    sg13g2_dfrbp_1 launch (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(victim), .Q_N());
    sg13g2_dfrbp_1 capture (.CLK(clk), .D(victim), .RESET_B(reset_b), .Q(q), .Q_N());
    sg13g2_buf_8 aggressor_driver (.A(aggressor_in), .X(aggressor));
    sg13g2_dfrbp_1 aggressor_receiver (.CLK(clk), .D(aggressor), .RESET_B(reset_b), .Q(), .Q_N());
endmodule
