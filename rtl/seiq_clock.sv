// Logic clock (ref/4) and the lockdet clear pulse, both from flops on ref
module seiq_clock (
    input  logic ref_clk,
    input  logic por_n,
    input  logic clr_enable,
    output logic clk_logic,
    output logic clr
);
    logic [1:0] phase;

    always_ff @(posedge ref_clk or negedge por_n)
        if (!por_n) phase <= 2'd0;
        else        phase <= phase + 2'd1;

    assign clk_logic = phase[1];

    // clr rises on the same ref edge as clk_logic, once miss has been sampled, and falls one
    // ref cycle later. lockdet acts on the rising edge alone, so a miss set in any of the four
    // ref cycles is held until exactly one logic edge has taken it.
    always_ff @(posedge ref_clk or negedge por_n)
        if (!por_n) clr <= 1'b0;
        else        clr <= clr_enable && phase == 2'd1;
endmodule
