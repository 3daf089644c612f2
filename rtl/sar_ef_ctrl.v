// SAR and EF control

`timescale 1ns / 1ps

module sar_ef_ctrl #(
    parameter BITS = 12,
    parameter SAMPLE_CYCLES = 10,
    parameter RESET_CYCLES = 4,
    parameter EVALUATE_CYCLES = 4,
    parameter SETTLE_CYCLES = 3,
    parameter OUTPUT_CYCLES = 5
) (
    input clk,
    input rst_n,
    input ef_on,
    input outp,
    // The decision is taken from outp alone, and outn is kept for the comparator pins.
    /* verilator lint_off UNUSEDSIGNAL */
    input outn,
    /* verilator lint_on UNUSEDSIGNAL */
    output reg sample,
    output subrst,
    output reg clkc,
    output reg [BITS-1:0] p,
    output reg [BITS-1:0] n,
    output reg signed [BITS+1:0] dout,
    output reg dvalid
);

    localparam PERIOD = SAMPLE_CYCLES + RESET_CYCLES + BITS * EVALUATE_CYCLES
                        + (BITS - 1) * SETTLE_CYCLES + OUTPUT_CYCLES;
    localparam COUNT_WIDTH = $clog2(PERIOD);
    localparam POSITION_WIDTH = $clog2(BITS);
    localparam MSB = BITS - 1;

    localparam [COUNT_WIDTH-1:0] SAMPLE_LAST = SAMPLE_CYCLES[COUNT_WIDTH-1:0] - 1'b1;
    localparam [COUNT_WIDTH-1:0] RESET_LAST = RESET_CYCLES[COUNT_WIDTH-1:0] - 1'b1;
    localparam [COUNT_WIDTH-1:0] EVALUATE_LAST = EVALUATE_CYCLES[COUNT_WIDTH-1:0] - 1'b1;
    localparam [COUNT_WIDTH-1:0] SETTLE_LAST = SETTLE_CYCLES[COUNT_WIDTH-1:0] - 1'b1;
    localparam [COUNT_WIDTH-1:0] OUTPUT_LAST = OUTPUT_CYCLES[COUNT_WIDTH-1:0] - 1'b1;
    localparam [POSITION_WIDTH-1:0] FIRST_POSITION = MSB[POSITION_WIDTH-1:0];

    localparam [2:0] SAMPLING = 3'd0;
    localparam [2:0] RESETTING = 3'd1;
    localparam [2:0] EVALUATING = 3'd2;
    localparam [2:0] SETTLING = 3'd3;
    localparam [2:0] OUTPUT = 3'd4;

    localparam signed [BITS+1:0] FULL_OFFSET = (1 << BITS) - 1;
    localparam signed [BITS+1:0] LSB_OFFSET = (1 << MSB) - 1;

    reg [2:0] phase;
    reg [COUNT_WIDTH-1:0] remaining;
    reg [POSITION_WIDTH-1:0] position;
    reg ef_mode;
    reg signed [BITS+1:0] previous_lsb;

    // signed codes with bit 0 taken from the comparator
    wire [BITS-1:0] code = {p[MSB:1], outp};
    wire signed [BITS+1:0] full_value = $signed({1'b0, code, 1'b0}) - FULL_OFFSET;
    wire signed [BITS+1:0] lsb_value = $signed({2'b00, code[MSB-1:0], 1'b0}) - LSB_OFFSET;

    wire last = remaining == 0;

    assign subrst = sample;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= OUTPUT;
            remaining <= 0;
            position <= 0;
            ef_mode <= 1'b0;
            previous_lsb <= 0;
            sample <= 1'b0;
            clkc <= 1'b0;
            p <= 0;
            n <= 0;
            dout <= 0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            if (!last)
                remaining <= remaining - 1'b1;

            case (phase)
            SAMPLING: begin
                if (last) begin
                    phase <= RESETTING;
                    remaining <= RESET_LAST;
                    sample <= 1'b0;
                end
            end

            RESETTING: begin
                // release the LSB capacitors one cycle after the sampling switches open
                if (remaining == RESET_LAST) begin
                    p[MSB-1:0] <= 0;
                    n[MSB-1:0] <= 0;
                end
                if (last) begin
                    phase <= EVALUATING;
                    remaining <= EVALUATE_LAST;
                    position <= FIRST_POSITION;
                    clkc <= 1'b1;
                end
            end

            EVALUATING: begin
                if (last) begin
                    clkc <= 1'b0;
                    p[position] <= outp;
                    n[position] <= !outp;
                    if (position == 0) begin
                        phase <= OUTPUT;
                        remaining <= OUTPUT_LAST;
                        dout <= ef_mode ? full_value - previous_lsb : full_value;
                        dvalid <= 1'b1;
                        previous_lsb <= lsb_value;
                    end else begin
                        phase <= SETTLING;
                        remaining <= SETTLE_LAST;
                    end
                end
            end

            SETTLING: begin
                if (last) begin
                    phase <= EVALUATING;
                    remaining <= EVALUATE_LAST;
                    position <= position - 1'b1;
                    clkc <= 1'b1;
                end
            end

            default: begin
                // start the next conversion after the output phase and latch its shaping mode
                if (last) begin
                    phase <= SAMPLING;
                    remaining <= SAMPLE_LAST;
                    sample <= 1'b1;
                    ef_mode <= ef_on;
                    p[MSB] <= 1'b0;
                    n[MSB] <= 1'b0;
                    if (!ef_on) begin
                        p[MSB-1:0] <= 0;
                        n[MSB-1:0] <= 0;
                    end
                end
            end
            endcase
        end
    end

endmodule
