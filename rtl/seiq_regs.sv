// Register block: one write for each rising edge of the synchronized we, reads straight from addr
module seiq_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic [7:0] status,
    input  logic [4:0] band,
    input  logic [4:0] duty_i,
    input  logic [4:0] duty_ib,
    input  logic [4:0] duty_q,
    input  logic [4:0] duty_qb,
    input  logic [4:0] delay_q,
    input  logic [4:0] delay_ib,
    input  logic [4:0] delay_qb,
    output logic       cal_en,
    output logic       band_override,
    output logic       trim_override,
    output logic       stby_request,
    output logic [4:0] band_written,
    output logic [4:0] duty_i_written,
    output logic [4:0] duty_ib_written,
    output logic [4:0] duty_q_written,
    output logic [4:0] duty_qb_written,
    output logic [4:0] delay_q_written,
    output logic [4:0] delay_ib_written,
    output logic [4:0] delay_qb_written,
    output logic [7:0] rdata
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {stby_request, trim_override, band_override, cal_en} <= 4'b0001;
            band_written <= 5'd16;
            {duty_i_written, duty_ib_written, duty_q_written, duty_qb_written} <= {4{5'd16}};
            {delay_q_written, delay_ib_written, delay_qb_written} <= {3{5'd16}};
        end else if (write)
            case (addr)
                4'd0: {stby_request, trim_override, band_override, cal_en} <= wdata[3:0];
                4'd2: band_written     <= wdata[4:0];
                4'd3: duty_i_written   <= wdata[4:0];
                4'd4: duty_ib_written  <= wdata[4:0];
                4'd5: duty_q_written   <= wdata[4:0];
                4'd6: duty_qb_written  <= wdata[4:0];
                4'd7: delay_q_written  <= wdata[4:0];
                4'd8: delay_ib_written <= wdata[4:0];
                4'd9: delay_qb_written <= wdata[4:0];
                default: ;
            endcase

    always_comb
        case (addr)
            4'd0:    rdata = {4'd0, stby_request, trim_override, band_override, cal_en};
            4'd1:    rdata = status;
            4'd2:    rdata = {3'd0, band};
            4'd3:    rdata = {3'd0, duty_i};
            4'd4:    rdata = {3'd0, duty_ib};
            4'd5:    rdata = {3'd0, duty_q};
            4'd6:    rdata = {3'd0, duty_qb};
            4'd7:    rdata = {3'd0, delay_q};
            4'd8:    rdata = {3'd0, delay_ib};
            4'd9:    rdata = {3'd0, delay_qb};
            default: rdata = 8'd0;
        endcase
endmodule
