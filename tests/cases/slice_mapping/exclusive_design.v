// A flop whose clear is gated by its preset, so the two are never active together, for
// tests/cases/slice_mapping/run_tests.sh. The mapping is right, and the simulation check must still fail, because its
// vectors never reach both active on that flop.

module exclusive_design (
    input  logic clock,
    input  logic clear_n,
    input  logic set_n,
    input  logic data,
    output logic held
);

    logic gated_clear_n;
    assign gated_clear_n = clear_n | ~set_n;
    \$_DFFSR_PNN_ gated (.C(clock), .S(set_n), .R(gated_clear_n), .D(data), .Q(held));

endmodule
