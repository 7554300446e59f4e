// Yosys techmap of flops with asynchronous clear and preset onto sg13g2_sdfbbp_1, with SCE and SCD tied low

// Yosys's $_DFFSR_ clears when clear and preset are both active, while sg13g2_sdfbbp_1 holds Q high (our ngspice run
// tests/cases/sdfbbp_clear_and_preset.sp, clear_preset_var1 H in the cell's ff group, and the kit's Verilog model).
// The preset is therefore masked while the clear is active. abc maps the mask and any inverter of the clock, clear or
// preset.

(* techmap_celltype = "$_DFFSR_PNN_ $_DFFSR_PNP_ $_DFFSR_PPN_ $_DFFSR_PPP_ $_DFFSR_NNN_ $_DFFSR_NNP_ $_DFFSR_NPN_ $_DFFSR_NPP_" *)
module map_clear_preset (C, S, R, D, Q);
    parameter _TECHMAP_CELLTYPE_ = "";
    input C, S, R, D;
    output Q;

    // Polarities from the type name, $_DFFSR_ then clock edge, preset level and clear level
    localparam rising_clock = _TECHMAP_CELLTYPE_[31:24] == "P";
    localparam preset_high = _TECHMAP_CELLTYPE_[23:16] == "P";
    localparam clear_high = _TECHMAP_CELLTYPE_[15:8] == "P";

    wire clock = rising_clock ? C : ~C;
    wire reset_b = clear_high ? ~R : R;
    wire set_b = preset_high ? ~S : S;

    // MASK
    wire set_b_masked = set_b | ~reset_b;

    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(clock), .D(D), .SCD(1'b0), .SCE(1'b0), .RESET_B(reset_b), .SET_B(set_b_masked), .Q(Q), .Q_N()
    );
endmodule
