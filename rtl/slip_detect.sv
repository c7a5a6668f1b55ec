// ===========================================================================
// slip_detect.sv   FB against REF edge count since lock
// ===========================================================================
`timescale 1ps/1fs

module slip_detect #(
    parameter int SLIP_LIMIT = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              watch,
    input  logic              arm,
    input  logic              window_done,
    input  logic [7:0]        fb_count,
    output logic              slip,
    output logic signed [7:0] difference
);

    // -----------------------------------------------------------------------
    // Expected count, one FB edge a REF cycle
    // -----------------------------------------------------------------------
    // The count is read through the synchroniser, whose first stage samples
    // on the falling REF edge, so the difference moves only when the phase
    // passes half a reference period. A run that enters lock by preset arms
    // at its first window end, after the divider's first edges.
    logic       armed;
    logic [7:0] expected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed    <= 1'b0;
            expected <= 8'd0;
        end else if (!watch) begin
            armed <= 1'b0;
        end else if (!armed) begin
            if (arm || window_done) begin
                armed    <= 1'b1;
                expected <= fb_count + 8'd1;
            end
        end else begin
            expected <= expected + 8'd1;
        end
    end

    // -----------------------------------------------------------------------
    // Slip
    // -----------------------------------------------------------------------
    // A difference of SLIP_LIMIT drops lock at once. One that is still
    // non-zero at a window end is a single slip that has settled.
    localparam logic signed [7:0] LIMIT = 8'(SLIP_LIMIT);

    assign difference = armed ? $signed(fb_count - expected) : 8'sd0;
    assign slip       = armed && (difference >= LIMIT || difference <= -LIMIT
                                  || (window_done && difference != 8'sd0));

endmodule
