// Simulation models of the Yosys cells that our designs instantiate, for the bench of tools/check_mapped_simulation.py

// Yosys's own models in simcells.v write $_DFFSR_ as one always block on the clock edge and the active edges of clear
// and preset. Its truth table is of levels, so a preset still held when the clear lets go sets Q, and that block misses
// it until the next edge. These models follow the levels, clear first, as Yosys's flop does. Icarus refuses a module
// declared twice, so simcells.v cannot stand beside them, and every Yosys cell that our designs use is modelled here.
// Edges from or to x are not clock edges, so nothing is captured as the bench starts.

// FLOP WITH CLEAR AND PRESET
// The counts tell the simulation check which cases its vectors reached on each flop.
module clear_preset_flop #(parameter rising_clock = 1, preset_high = 1, clear_high = 1, enable_high = 1, has_enable = 0)
    (input C, S, R, E, D, output reg Q);

    wire clear = R === clear_high[0];
    wire preset = S === preset_high[0];
    wire enabled = !has_enable || E === enable_high[0];

    always @* begin
        if (clear) Q = 1'b0;
        else if (preset) Q = 1'b1;
    end

    reg last_clock = 1'bx;
    integer captured_zero = 0, captured_one = 0, edge_held = 0;
    always @(C) begin
        if (rising_clock ? last_clock === 1'b0 && C === 1'b1 : last_clock === 1'b1 && C === 1'b0) begin
            if (clear || preset) edge_held = edge_held + 1;
            else if (enabled) begin
                Q <= D;
                if (D === 1'b0) captured_zero = captured_zero + 1;
                if (D === 1'b1) captured_one = captured_one + 1;
            end
        end
        last_clock = C;
    end

    // COVERAGE
    // Counted when the bench has let the design settle after a step, so that a glitch of zero width between two
    // assignments counts as no state.
    reg was_clear = 1'b0, was_preset = 1'b0;
    integer both = 0, clear_alone = 0, preset_alone = 0, clear_released = 0, preset_released = 0;
    always @(mapping_bench.settled) begin
        if (clear !== was_clear || preset !== was_preset) begin
            if (clear && preset) both = both + 1;
            else if (clear) begin
                clear_alone = clear_alone + 1;
                if (was_clear && was_preset) preset_released = preset_released + 1;
            end else if (preset) begin
                preset_alone = preset_alone + 1;
                if (was_clear && was_preset) clear_released = clear_released + 1;
            end
        end
        was_clear = clear;
        was_preset = preset;
    end

    final $display("coverage %m clock %0s preset %0s clear %0s both %0d clear_alone %0d preset_alone %0d clear_released %0d preset_released %0d captured_zero %0d captured_one %0d edge_held %0d",
        rising_clock ? "rising" : "falling", preset_high ? "high" : "low", clear_high ? "high" : "low",
        both, clear_alone, preset_alone, clear_released, preset_released, captured_zero, captured_one, edge_held);
endmodule

module \$_DFFSR_PNN_ (input C, S, R, D, output Q); clear_preset_flop #(1, 0, 0) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_PNP_ (input C, S, R, D, output Q); clear_preset_flop #(1, 0, 1) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_PPN_ (input C, S, R, D, output Q); clear_preset_flop #(1, 1, 0) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_PPP_ (input C, S, R, D, output Q); clear_preset_flop #(1, 1, 1) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_NNN_ (input C, S, R, D, output Q); clear_preset_flop #(0, 0, 0) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_NNP_ (input C, S, R, D, output Q); clear_preset_flop #(0, 0, 1) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_NPN_ (input C, S, R, D, output Q); clear_preset_flop #(0, 1, 0) flop (C, S, R, 1'b1, D, Q); endmodule
module \$_DFFSR_NPP_ (input C, S, R, D, output Q); clear_preset_flop #(0, 1, 1) flop (C, S, R, 1'b1, D, Q); endmodule

module \$_DFFSRE_PNNN_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 0, 0, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PNNP_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 0, 0, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PNPN_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 0, 1, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PNPP_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 0, 1, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PPNN_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 1, 0, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PPNP_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 1, 0, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PPPN_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 1, 1, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_PPPP_ (input C, S, R, E, D, output Q); clear_preset_flop #(1, 1, 1, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NNNN_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 0, 0, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NNNP_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 0, 0, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NNPN_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 0, 1, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NNPP_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 0, 1, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NPNN_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 1, 0, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NPNP_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 1, 0, 1, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NPPN_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 1, 1, 0, 1) flop (C, S, R, E, D, Q); endmodule
module \$_DFFSRE_NPPP_ (input C, S, R, E, D, output Q); clear_preset_flop #(0, 1, 1, 1, 1) flop (C, S, R, E, D, Q); endmodule

// LATCHES
// The open level is held from the gate's level alone. A gate at x holds Q.
module \$_DLATCH_P_ (input E, D, output reg Q); always @* if (E === 1'b1) Q = D; endmodule
module \$_DLATCH_N_ (input E, D, output reg Q); always @* if (E === 1'b0) Q = D; endmodule

module cleared_latch #(parameter enable_high = 1, reset_high = 1, reset_value = 0) (input E, R, D, output reg Q);
    always @* begin
        if (R === reset_high[0]) Q = reset_value[0];
        else if (E === enable_high[0]) Q = D;
    end
endmodule

module \$_DLATCH_PP0_ (input E, R, D, output Q); cleared_latch #(1, 1, 0) latch (E, R, D, Q); endmodule
module \$_DLATCH_PP1_ (input E, R, D, output Q); cleared_latch #(1, 1, 1) latch (E, R, D, Q); endmodule
module \$_DLATCH_PN0_ (input E, R, D, output Q); cleared_latch #(1, 0, 0) latch (E, R, D, Q); endmodule
module \$_DLATCH_PN1_ (input E, R, D, output Q); cleared_latch #(1, 0, 1) latch (E, R, D, Q); endmodule
module \$_DLATCH_NP0_ (input E, R, D, output Q); cleared_latch #(0, 1, 0) latch (E, R, D, Q); endmodule
module \$_DLATCH_NP1_ (input E, R, D, output Q); cleared_latch #(0, 1, 1) latch (E, R, D, Q); endmodule
module \$_DLATCH_NN0_ (input E, R, D, output Q); cleared_latch #(0, 0, 0) latch (E, R, D, Q); endmodule
module \$_DLATCH_NN1_ (input E, R, D, output Q); cleared_latch #(0, 0, 1) latch (E, R, D, Q); endmodule
