// Flops and latches of the five immunity cells, for tools/check_immunity_liberty.sh

// The design leaves out two kinds that Yosys 0.69 cannot map to the immunity files.
//
// A scan flop. dfflibmap takes a next_state of one pin, or of one pin with an enable that holds IQ,
// and skips sg13g2_sdfbbp_1 with "Inference failed on expression '(D&!SCE)|(SCD&SCE)' in
// next_state attribute of cell 'sg13g2_sdfbbp_1' because it does not contain ff output 'IQ' -
// skipping." This message shows only with yosys -g.
//
// A flop with asynchronous clear and preset. sg13g2_sdfbbp_1 is its only cell, so dfflegalize
// builds it from two sg13g2_dfrbp_1, one sg13g2_dllrq_1 and a multiplexer, and warns "Emulating
// async set + reset with several FFs and a mux". synth/map_immunity.tcl fails on the cells left.

module immunity_design (
    input  logic clock,
    input  logic clear_n,
    input  logic gate,
    input  logic gate_n,
    input  logic data,
    output logic [1:0] stage,
    output logic open_high,
    output logic open_low_cleared
);

    // FLOPS, RISING CLOCK, ACTIVE-LOW CLEAR
    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) stage <= 2'b00;
        else stage <= {stage[0], data};

    // Yosys warns on every latch it infers from a process, so the latches are its own cells.

    // LATCH, ENABLE HIGH
    \$_DLATCH_P_ open_high_latch (.E(gate), .D(data), .Q(open_high));

    // LATCH, ENABLE LOW, ACTIVE-LOW CLEAR
    \$_DLATCH_NN0_ open_low_cleared_latch (.E(gate_n), .R(clear_n), .D(data), .Q(open_low_cleared));

endmodule
