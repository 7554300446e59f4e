// Flops, latches and a buffer of the slice cells with no flop that has both a clear and a preset, for
// tests/cases/slice_mapping/run_tests.sh. It maps with the slice alone and leaves sg13g2_sdfbbp_1 out.

module no_clear_preset_design (
    input  logic clock,
    input  logic clear_n,
    input  logic gate,
    input  logic gate_n,
    input  logic data,
    output logic [1:0] stage,
    output logic open_high,
    output logic open_low_cleared,
    output logic driven
);

    // FLOPS, RISING CLOCK, ACTIVE-LOW CLEAR
    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) stage <= 2'b00;
        else stage <= {stage[0], data};

    // LATCH, ENABLE HIGH
    \$_DLATCH_P_ open_high_latch (.E(gate), .D(data), .Q(open_high));

    // LATCH, ENABLE LOW, ACTIVE-LOW CLEAR
    \$_DLATCH_NN0_ open_low_cleared_latch (.E(gate_n), .R(clear_n), .D(data), .Q(open_low_cleared));

    // BUFFER
    sg13g2_buf_8 drive (.A(stage[1]), .X(driven));

endmodule
