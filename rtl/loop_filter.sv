// ===========================================================================
// loop_filter.sv   bang-bang loop filter with three gears
// ===========================================================================
`timescale 1ps/1fs

module loop_filter #(
    parameter logic [16:0] INTEGRATOR_RESET = 17'h10000,
    parameter logic        CELL_RESET       = 1'b0,
    parameter int          KP_ACQUIRE       = 6,
    parameter int          KP_MIDDLE        = 1,
    parameter int          KI_ACQUIRE       = 96,
    parameter int          KI_MIDDLE        = 16,
    parameter int          KI_TRACK         = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  gear,
    input  logic        decision,
    input  logic [3:0]  setting,
    input  logic        load,
    input  logic [16:0] load_integrator,
    input  logic        load_cell,
    input  logic        load_mean,
    input  logic [16:0] mean,
    input  logic [9:0]  fine_offset,
    output logic [8:0]  fine,
    output logic        cell_on,
    output logic [16:0] integrator,
    output logic        rail_high,
    output logic        rail_low,
    output logic signed [18:0] applied
);

    // -----------------------------------------------------------------------
    // Gains by gear
    // -----------------------------------------------------------------------
    // Proportional gains are whole fine LSB and integral steps 1/256 LSB,
    // each a multiple of the bank setting, so that their edge move in ps
    // follows the cell's over bands and corners.
    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] MIDDLE  = 2'd1;

    logic [7:0]  kp;
    logic [11:0] ki;

    always_comb begin
        case (gear)
            ACQUIRE: begin
                kp = 8'(KP_ACQUIRE) * 8'(setting);
                ki = 12'(KI_ACQUIRE) * 12'(setting);
            end
            MIDDLE: begin
                kp = 8'(KP_MIDDLE) * 8'(setting);
                ki = 12'(KI_MIDDLE) * 12'(setting);
            end
            default: begin
                kp = 8'd0;
                ki = 12'(KI_TRACK) * 12'(setting);
            end
        endcase
    end

    // -----------------------------------------------------------------------
    // Integral path
    // -----------------------------------------------------------------------
    localparam logic [16:0] TOP = 17'h1ffff;

    logic [17:0] raised;
    logic [17:0] lowered;
    logic [16:0] integrator_next;

    always_comb begin
        raised  = {1'b0, integrator} + 18'(ki);
        lowered = {1'b0, integrator} - 18'(ki);
        if (decision)
            integrator_next = raised[17] ? TOP : raised[16:0];
        else
            integrator_next = lowered[17] ? 17'd0 : lowered[16:0];
    end

    assign rail_high = (integrator == TOP);
    assign rail_low  = (integrator == 17'd0);

    // -----------------------------------------------------------------------
    // Applied code, with the proportional path
    // -----------------------------------------------------------------------
    logic signed [18:0] proportional;

    assign proportional = decision ? $signed({3'b000, kp, 8'd0}) : -$signed({3'b000, kp, 8'd0});
    assign applied      = $signed({2'b00, integrator_next}) + proportional;

    // -----------------------------------------------------------------------
    // Sigma-delta on the fraction
    // -----------------------------------------------------------------------
    logic [7:0] sigma;
    logic [8:0] sigma_sum;

    assign sigma_sum = {1'b0, sigma} + {1'b0, integrator_next[7:0]};

    // -----------------------------------------------------------------------
    // Fine code
    // -----------------------------------------------------------------------
    logic signed [11:0] code;

    assign code = $signed({applied[18], applied[18:8]}) + $signed({11'd0, sigma_sum[8]})
                + $signed({{2{fine_offset[9]}}, fine_offset});

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= INTEGRATOR_RESET;
            sigma      <= 8'd0;
            cell_on    <= CELL_RESET;
            fine       <= INTEGRATOR_RESET[16:8];
        end else if (load || load_mean) begin
            integrator <= load ? load_integrator : mean;
            sigma      <= 8'd0;
            cell_on    <= load ? load_cell : cell_on;
            fine       <= load ? load_integrator[16:8] : mean[16:8];
        end else if (enable) begin
            integrator <= integrator_next;
            sigma      <= sigma_sum[7:0];
            cell_on    <= decision;
            if (code < 0)
                fine <= 9'd0;
            else if (code > 12'sd511)
                fine <= 9'd511;
            else
                fine <= code[8:0];
        end
    end

endmodule
