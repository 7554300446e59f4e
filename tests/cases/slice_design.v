// Flops, latches and a buffer of the slice cells, for tools/check_slice_mapping.sh

// A flop with asynchronous clear and preset in front of a scan multiplexer, the function of sg13g2_sdfbbp_1, is here
// on purpose. Yosys 0.69 cannot map it to the slice. dfflibmap skips sg13g2_sdfbbp_1 with "Inference failed on
// expression '(D&!SCE)|(SCD&SCE)' in next_state attribute of cell 'sg13g2_sdfbbp_1' because it does not contain ff
// output 'IQ' - skipping." (shown only with yosys -g), then emulates the flop from two sg13g2_dfrbp_1, one
// sg13g2_dllrq_1, a multiplexer and inverters with the warning "Emulating async set + reset with several FFs and a
// mux". abc then stops with "Current library is not available", since the buffer is the slice's only gate.
// synth/map_slice.tcl lists the kind as not mappable and takes it out before mapping.
//
// ABC never places a buffer, so the buffer is the slice cell itself. read_liberty -lib declares it before the design
// is read.

module slice_design (
    input  logic clock,
    input  logic clear_n,
    input  logic set_n,
    input  logic gate,
    input  logic gate_n,
    input  logic data,
    input  logic scan_data,
    input  logic scan_enable,
    output logic [1:0] stage,
    output logic open_high,
    output logic open_low_cleared,
    output logic scanned,
    output logic driven
);

    // FLOPS, RISING CLOCK, ACTIVE-LOW CLEAR
    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) stage <= 2'b00;
        else stage <= {stage[0], data};

    // Yosys warns on every latch it infers from a process, and on a process with both a clear and a preset, so these
    // are its own cells.

    // LATCH, ENABLE HIGH
    \$_DLATCH_P_ open_high_latch (.E(gate), .D(data), .Q(open_high));

    // LATCH, ENABLE LOW, ACTIVE-LOW CLEAR
    \$_DLATCH_NN0_ open_low_cleared_latch (.E(gate_n), .R(clear_n), .D(data), .Q(open_low_cleared));

    // SCAN FLOP, ACTIVE-LOW CLEAR AND PRESET
    logic scan_next;
    \$_MUX_ scan_select (.A(data), .B(scan_data), .S(scan_enable), .Y(scan_next));
    \$_DFFSR_PNN_ scan_flop (.C(clock), .R(clear_n), .S(set_n), .D(scan_next), .Q(scanned));

    // BUFFER
    sg13g2_buf_8 drive (.A(stage[1]), .X(driven));

endmodule
