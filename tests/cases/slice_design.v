// Flops, latches and a buffer of the slice cells, for tools/check_slice_mapping.sh

// Flops with asynchronous clear and preset of every polarity map onto sg13g2_sdfbbp_1 through synth/map_clear_preset.v.
// The scan flop keeps its multiplexer in front of D, as logic for abc, because dfflibmap cannot read the next_state
// (D&!SCE)|(SCD&SCE) of sg13g2_sdfbbp_1.
//
// Yosys warns on every latch it infers from a process, and on a process with both a clear and a preset ("Complex async
// reset for dff"), so these are its own cells. synth/yosys_cells_reference.v models them for the simulation check.
//
// ABC never places a buffer, so the buffer is the slice cell itself. read_liberty -lib declares it before the design
// is read.

module slice_design (
    input  logic clock,
    input  logic clear,
    input  logic clear_n,
    input  logic preset,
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
    output logic [7:0] held,
    output logic enabled,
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

    // SCAN FLOP, ACTIVE-LOW CLEAR AND PRESET
    logic scan_next;
    assign scan_next = scan_enable ? scan_data : data;
    \$_DFFSR_PNN_ scan_flop (.C(clock), .R(clear_n), .S(set_n), .D(scan_next), .Q(scanned));

    // FLOPS WITH CLEAR AND PRESET, EVERY POLARITY
    // The type is $_DFFSR_ followed by the clock edge, the preset level and the clear level. D alternates between data
    // and scan_data, so that no two flops are alike.
    \$_DFFSR_PNN_ rising_low_low   (.C(clock), .S(set_n),  .R(clear_n), .D(data),      .Q(held[0]));
    \$_DFFSR_PNP_ rising_low_high  (.C(clock), .S(set_n),  .R(clear),   .D(scan_data), .Q(held[1]));
    \$_DFFSR_PPN_ rising_high_low  (.C(clock), .S(preset), .R(clear_n), .D(data),      .Q(held[2]));
    \$_DFFSR_PPP_ rising_high_high (.C(clock), .S(preset), .R(clear),   .D(scan_data), .Q(held[3]));
    \$_DFFSR_NNN_ falling_low_low  (.C(clock), .S(set_n),  .R(clear_n), .D(scan_data), .Q(held[4]));
    \$_DFFSR_NNP_ falling_low_high (.C(clock), .S(set_n),  .R(clear),   .D(data),      .Q(held[5]));
    \$_DFFSR_NPN_ falling_high_low (.C(clock), .S(preset), .R(clear_n), .D(scan_data), .Q(held[6]));
    \$_DFFSR_NPP_ falling_high_high(.C(clock), .S(preset), .R(clear),   .D(data),      .Q(held[7]));

    // FLOP WITH CLEAR, PRESET AND ENABLE
    // dfflegalize moves the enable into a multiplexer before D.
    \$_DFFSRE_PNNP_ enabled_flop (.C(clock), .S(set_n), .R(clear_n), .E(scan_enable), .D(scan_data), .Q(enabled));

    // BUFFER
    sg13g2_buf_8 drive (.A(stage[1]), .X(driven));

endmodule
