// Lock watch: runs of logic cycles with and without a lockdet miss, and with vctrl outside its window
module seiq_lock #(
    parameter int RUN = 8   // logic cycles, 32 reference cycles
) (
    input  logic clk,
    input  logic rst_n,
    input  logic watch,
    input  logic miss,
    input  logic outside,
    output logic clean,
    output logic missing,
    output logic drifted
);
    // the first samples after the loop closes still come through the synchronizers
    logic [1:0] warm;
    logic [3:0] good, bad, away;

    assign clean   = good == 4'(RUN);
    assign missing = bad == 4'(RUN);
    assign drifted = away == 4'(RUN);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            warm <= '0;
            {good, bad, away} <= '0;
        end else if (!watch) begin
            warm <= '0;
            {good, bad, away} <= '0;
        end else if (warm != 2'd3) warm <= warm + 2'd1;
        else begin
            good <= miss ? 4'd0 : clean ? good : good + 4'd1;
            bad  <= !miss ? 4'd0 : missing ? bad : bad + 4'd1;
            away <= !outside ? 4'd0 : drifted ? away : away + 4'd1;
        end
endmodule
