// Flops and latches of the five immunity cells, for tools/check_immunity_liberty.sh

// Flops with asynchronous clear and preset of every polarity map onto sg13g2_sdfbbp_1 through synth/map_clear_preset.v,
// with their glue from a glue library. The scan flop keeps its multiplexer in front of D, as glue, because dfflibmap
// cannot read the next_state (D&!SCE)|(SCD&SCE) of sg13g2_sdfbbp_1.
//
// Yosys warns on every latch it infers from a process, and on a process with both a clear and a preset ("Complex async
// reset for dff"), so these are its own cells. synth/yosys_cells_reference.v models them for the simulation check.

module immunity_design (
    input  logic clock,
    input  logic clear,
    input  logic clear_n,
    input  logic preset,
    input  logic set_n,
    input  logic gate,
    input  logic gate_n,
    input  logic data,
    input  logic other_data,
    input  logic scan_enable,
    output logic [1:0] stage,
    output logic open_high,
    output logic open_low_cleared,
    output logic scanned,
    output logic [7:0] held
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
    assign scan_next = scan_enable ? other_data : data;
    \$_DFFSR_PNN_ scan_flop (.C(clock), .R(clear_n), .S(set_n), .D(scan_next), .Q(scanned));

    // FLOPS WITH CLEAR AND PRESET, EVERY POLARITY
    // The type is $_DFFSR_ followed by the clock edge, the preset level and the clear level. D alternates between data
    // and other_data, so that no two flops are alike.
    \$_DFFSR_PNN_ rising_low_low   (.C(clock), .S(set_n),  .R(clear_n), .D(data),       .Q(held[0]));
    \$_DFFSR_PNP_ rising_low_high  (.C(clock), .S(set_n),  .R(clear),   .D(other_data), .Q(held[1]));
    \$_DFFSR_PPN_ rising_high_low  (.C(clock), .S(preset), .R(clear_n), .D(data),       .Q(held[2]));
    \$_DFFSR_PPP_ rising_high_high (.C(clock), .S(preset), .R(clear),   .D(other_data), .Q(held[3]));
    \$_DFFSR_NNN_ falling_low_low  (.C(clock), .S(set_n),  .R(clear_n), .D(other_data), .Q(held[4]));
    \$_DFFSR_NNP_ falling_low_high (.C(clock), .S(set_n),  .R(clear),   .D(data),       .Q(held[5]));
    \$_DFFSR_NPN_ falling_high_low (.C(clock), .S(preset), .R(clear_n), .D(other_data), .Q(held[6]));
    \$_DFFSR_NPP_ falling_high_high(.C(clock), .S(preset), .R(clear),   .D(data),       .Q(held[7]));

endmodule
