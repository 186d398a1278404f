// Logic clock (ref/4), the lockdet clear pulse and the sample of miss, all from flops on ref
module seiq_clock (
    input  logic ref_clk,
    input  logic por_n,
    input  logic clr_enable,
    input  logic miss,
    output logic clk_logic,
    output logic clr,
    output logic miss_taken
);
    logic [1:0] phase;

    always_ff @(posedge ref_clk or negedge por_n)
        if (!por_n) phase <= 2'd0;
        else        phase <= phase + 2'd1;

    assign clk_logic = phase[1];

    // clr rises on the same ref edge as clk_logic and falls one ref cycle later. lockdet acts on
    // the rising edge alone, so a miss set in any of the four ref cycles is held until it is taken.
    always_ff @(posedge ref_clk or negedge por_n)
        if (!por_n) clr <= 1'b0;
        else        clr <= clr_enable && phase == 2'd1;

    // miss is taken on the falling edge of ref, half a ref cycle before clr can clear it and well
    // after lockdet sets it (3.9 ns at most). The logic then reads miss_taken through its own
    // synchronizer on the next logic edge, so that edge may come up to half a ref cycle late
    // through the clock tree without losing a miss.
    always_ff @(negedge ref_clk or negedge por_n)
        if (!por_n) miss_taken <= 1'b0;
        else        miss_taken <= miss;
endmodule
