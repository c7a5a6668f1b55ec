// ===========================================================================
// gear_shift.sv   gear-shift test and mean of the applied code
// ===========================================================================
`timescale 1ps/1fs

module gear_shift #(
    parameter int QUIET_RUN = 6
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               enable,
    input  logic               middle,
    input  logic signed [23:0] applied,
    input  logic [7:0]         run_length,
    input  logic [7:0]         fb_count,
    output logic               shift,
    output logic [21:0]        mean
);

    // -----------------------------------------------------------------------
    // Spans of quiet 16-decision blocks
    // -----------------------------------------------------------------------
    // A span is two blocks in acquisition and four in the middle gear. It
    // restarts after a block with a run over QUIET_RUN, so a shift follows a
    // whole span of limit cycle. The FB count over the span must then be
    // its length +-1. A slipping loop fails one test or the other at any
    // frequency error, because its runs are short only when the error is
    // many counts. The mean is that of the applied code, proportional steps
    // included, over the whole span: the limit cycle's period of about six
    // cycles leaves a shorter mean several LSB off.
    localparam logic [21:0] TOP = 22'h3fffff;

    logic [3:0]         block_cycle;
    logic [1:0]         span_blocks;
    logic [1:0]         last_block;
    logic               noisy;
    logic [7:0]         span_start;
    logic [7:0]         span_count;
    logic [7:0]         span_length;
    logic signed [29:0] span_sum;
    logic signed [29:0] span_total;
    logic signed [29:0] span_mean;
    logic               block_done;
    logic               block_noisy;
    logic               count_ok;

    assign last_block  = middle ? 2'd3 : 2'd1;
    assign span_length = middle ? 8'd64 : 8'd32;
    assign span_count  = fb_count - span_start;
    assign span_total  = span_sum + 30'(applied);
    assign span_mean   = middle ? (span_total >>> 6) : (span_total >>> 5);
    assign block_done  = enable && block_cycle == 4'd15;
    assign block_noisy = noisy || run_length > 8'(QUIET_RUN);
    assign count_ok    = span_count >= span_length - 8'd1 && span_count <= span_length + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_cycle <= 4'd0;
            span_blocks <= 2'd0;
            noisy       <= 1'b0;
            span_start  <= 8'd0;
            span_sum    <= 30'sd0;
            shift       <= 1'b0;
            mean        <= 22'h200000;
        end else if (clear) begin
            block_cycle <= 4'd0;
            span_blocks <= 2'd0;
            noisy       <= 1'b0;
            span_start  <= fb_count;
            span_sum    <= 30'sd0;
            shift       <= 1'b0;
        end else begin
            shift <= 1'b0;
            if (enable) begin
                block_cycle <= block_cycle + 4'd1;
                noisy       <= block_done ? 1'b0 : block_noisy;
                span_sum    <= span_total;
            end

            if (block_done) begin
                if (block_noisy || span_blocks == last_block) begin
                    span_blocks <= 2'd0;
                    span_start  <= fb_count;
                    span_sum    <= 30'sd0;
                end else begin
                    span_blocks <= span_blocks + 2'd1;
                end
                if (!block_noisy && span_blocks == last_block && count_ok) begin
                    shift <= 1'b1;
                    if (span_mean < 0)
                        mean <= 22'd0;
                    else if (span_mean > 30'(TOP))
                        mean <= TOP;
                    else
                        mean <= span_mean[21:0];
                end
            end
        end
    end

endmodule
