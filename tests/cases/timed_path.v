// The timed path of the coupled net, for OpenSTA with the hot-corner Liberty slice and the SPEF of the net.
//
// launch drives the victim net into D of capture, both clocked by clk. aggressor_driver drives the aggressor net into
// D of aggressor_receiver. The SPEF annotates the nets victim and aggressor, and the ngspice deck decks/timed_path.sp
// instantiates the same four cells on the same nets.

module timed_path (
    input  clk,
    input  reset_b,
    input  d,
    input  aggressor_in,
    output q
);

    wire victim;
    wire aggressor;

    sg13g2_dfrbp_1 launch (
        .CLK(clk),
        .D(d),
        .RESET_B(reset_b),
        .Q(victim),
        .Q_N()
    );

    sg13g2_dfrbp_1 capture (
        .CLK(clk),
        .D(victim),
        .RESET_B(reset_b),
        .Q(q),
        .Q_N()
    );

    sg13g2_buf_8 aggressor_driver (
        .A(aggressor_in),
        .X(aggressor)
    );

    sg13g2_dfrbp_1 aggressor_receiver (
        .CLK(clk),
        .D(aggressor),
        .RESET_B(reset_b),
        .Q(),
        .Q_N()
    );

endmodule
