// ===========================================================================
// lock_detect.sv   FB count window and decision run length
// ===========================================================================
`timescale 1ps/1fs

module lock_detect #(
    parameter int LOCK_RUN = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       decision_valid,
    input  logic       decision,
    input  logic [7:0] fb_count,
    output logic       window_done,
    output logic       count_ok,
    output logic       count_off,
    output logic       run_ok,
    output logic [7:0] run_length
);

    // -----------------------------------------------------------------------
    // Run of equal decisions
    // -----------------------------------------------------------------------
    logic last_decision;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_decision <= 1'b0;
            run_length    <= 8'd0;
        end else if (clear) begin
            run_length <= 8'd0;
        end else if (decision_valid) begin
            last_decision <= decision;
            if (decision != last_decision || run_length == 8'd0)
                run_length <= 8'd1;
            else if (run_length != 8'd255)
                run_length <= run_length + 8'd1;
        end
    end

    // -----------------------------------------------------------------------
    // 64-cycle window
    // -----------------------------------------------------------------------
    logic [5:0] cycle;
    logic [7:0] start_count;
    logic [7:0] window_count;
    logic [7:0] run_peak;

    assign window_count = fb_count - start_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= 6'd0;
            start_count <= 8'd0;
            run_peak    <= 8'd0;
            window_done <= 1'b0;
            count_ok    <= 1'b0;
            count_off   <= 1'b0;
            run_ok      <= 1'b0;
        end else if (clear) begin
            cycle       <= 6'd0;
            start_count <= fb_count;
            run_peak    <= 8'd0;
            window_done <= 1'b0;
        end else begin
            cycle       <= cycle + 6'd1;
            window_done <= (cycle == 6'd63);
            if (cycle == 6'd63) begin
                start_count <= fb_count;
                run_peak    <= 8'd0;
                count_ok    <= (window_count >= 8'd63) && (window_count <= 8'd65);
                count_off   <= (window_count <= 8'd62) || (window_count >= 8'd66);
                run_ok      <= (run_peak <= 8'(LOCK_RUN)) && (run_length <= 8'(LOCK_RUN));
            end else if (run_length > run_peak) begin
                run_peak <= run_length;
            end
        end
    end

endmodule
