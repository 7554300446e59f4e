// A flop that the design names from the kit's library beside one that Yosys infers, for
// tests/cases/slice_mapping/run_tests.sh. sg13g2_dfrbpq_1 is not a slice cell, so the map must fail although the glue
// library declares it.

module glue_flop_design (
    input  logic clock,
    input  logic clear_n,
    input  logic data,
    output logic inferred,
    output logic named
);

    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) inferred <= 1'b0;
        else inferred <= data;

    sg13g2_dfrbpq_1 kit_flop (.CLK(clock), .RESET_B(clear_n), .D(data), .Q(named));

endmodule
