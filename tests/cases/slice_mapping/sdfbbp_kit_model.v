// The kit's Verilog model of sg13g2_sdfbbp_1 with RESET_B and SET_B both low, entered from set and from reset, with CLK
// low and high, in the order of tests/cases/sdfbbp_clear_and_preset.sp. run_tests.sh compiles it with the kit's files
// where they lie.

`timescale 1ns/10ps
module sdfbbp_kit_model;
    reg clock = 1'b0, reset_b = 1'b1, set_b = 1'b1;
    wire q, q_n;
    sg13g2_sdfbbp_1 flop (.Q(q), .Q_N(q_n), .CLK(clock), .D(1'b0), .RESET_B(reset_b), .SCD(1'b0), .SCE(1'b0), .SET_B(set_b));

    task show(input [8*40-1:0] state);
        $display("%0s: Q %b Q_N %b", state, q, q_n);
    endtask

    initial begin
        #1 set_b = 1'b0;
        #1 show("set alone");
        reset_b = 1'b0;
        #1 show("both from set, clock low");
        clock = 1'b1;
        #1 show("both from set, clock high");
        clock = 1'b0;
        set_b = 1'b1;
        #1 show("reset alone");
        set_b = 1'b0;
        #1 show("both from reset, clock low");
        clock = 1'b1;
        #1 show("both from reset, clock high");
        reset_b = 1'b1;
        #1 show("reset released, set held");
        reset_b = 1'b0;
        #1 set_b = 1'b1;
        #1 show("set released, reset held");
        $finish;
    end
endmodule
