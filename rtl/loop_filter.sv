// ===========================================================================
// loop_filter.sv   bang-bang loop filter with two gears
// ===========================================================================
`timescale 1ps/1fs

module loop_filter #(
    parameter logic [16:0] INTEGRATOR_RESET = 17'h10000,
    parameter logic        CELL_RESET       = 1'b0,
    parameter int          KP_ACQUIRE_HALF  = 4,
    parameter int          KI_ACQUIRE       = 128,
    parameter int          KI_TRACK         = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        track,
    input  logic        decision,
    input  logic        load,
    input  logic [16:0] load_integrator,
    input  logic        load_cell,
    input  logic        load_mean,
    input  logic [9:0]  fine_offset,
    output logic [8:0]  fine,
    output logic        prop,
    output logic [16:0] integrator,
    output logic        rail_high,
    output logic        rail_low
);

    // -----------------------------------------------------------------------
    // Integral path
    // -----------------------------------------------------------------------
    localparam logic [16:0] TOP = 17'h1ffff;

    logic [17:0] step;
    logic [17:0] raised;
    logic [17:0] lowered;
    logic [16:0] integrator_next;

    always_comb begin
        step    = track ? 18'(KI_TRACK) : 18'(KI_ACQUIRE);
        raised  = {1'b0, integrator} + step;
        lowered = {1'b0, integrator} - step;
        if (decision)
            integrator_next = raised[17] ? TOP : raised[16:0];
        else
            integrator_next = lowered[17] ? 17'd0 : lowered[16:0];
    end

    assign rail_high = (integrator == TOP);
    assign rail_low  = (integrator == 17'd0);

    // -----------------------------------------------------------------------
    // Block mean for the gear shift
    // -----------------------------------------------------------------------
    // The mean of the last complete block of 8 cycles stands in for a
    // sliding mean, which would need 8 stored integrator values.
    logic [2:0]  block_count;
    logic [19:0] block_sum;
    logic [16:0] integrator_mean;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_count     <= 3'd0;
            block_sum       <= 20'd0;
            integrator_mean <= INTEGRATOR_RESET;
        end else if (!enable) begin
            block_count     <= 3'd0;
            block_sum       <= 20'd0;
        end else begin
            block_count <= block_count + 3'd1;
            if (block_count == 3'd7) begin
                integrator_mean <= 17'((block_sum + 20'(integrator)) >> 3);
                block_sum       <= 20'd0;
            end else begin
                block_sum <= block_sum + 20'(integrator);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Sigma-delta on the fraction
    // -----------------------------------------------------------------------
    logic [7:0]  sigma;
    logic [8:0]  sigma_sum;

    assign sigma_sum = {1'b0, sigma} + {1'b0, integrator_next[7:0]};

    // -----------------------------------------------------------------------
    // Fine code
    // -----------------------------------------------------------------------
    logic signed [11:0] code;
    logic signed [11:0] proportional;

    always_comb begin
        if (track)
            proportional = 12'sd0;
        else
            proportional = decision ? 12'(KP_ACQUIRE_HALF) : -12'(KP_ACQUIRE_HALF);
        code = $signed({3'b000, integrator_next[16:8]}) + $signed({11'd0, sigma_sum[8]})
             + proportional + $signed({{2{fine_offset[9]}}, fine_offset});
    end

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= INTEGRATOR_RESET;
            sigma      <= 8'd0;
            prop       <= CELL_RESET;
            fine       <= INTEGRATOR_RESET[16:8];
        end else if (load || load_mean) begin
            integrator <= load ? load_integrator : integrator_mean;
            sigma      <= 8'd0;
            prop       <= load ? load_cell : prop;
            fine       <= load ? load_integrator[16:8] : integrator_mean[16:8];
        end else if (enable) begin
            integrator <= integrator_next;
            sigma      <= sigma_sum[7:0];
            prop       <= decision;
            if (code < 0)
                fine <= 9'd0;
            else if (code > 12'sd511)
                fine <= 9'd511;
            else
                fine <= code[8:0];
        end
    end

endmodule
