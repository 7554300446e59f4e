// One flop with rising clock and active-low clear, the kind of the sample sg13g2_dfrbp_1

module immunity_sample_design (
    input  logic clock,
    input  logic clear_n,
    input  logic data,
    output logic stored
);

    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) stored <= 1'b0;
        else stored <= data;

endmodule
