// ===========================================================================
// loop_filter.sv   bang-bang loop filter with three gears
// ===========================================================================
`timescale 1ps/1fs

module loop_filter #(
    parameter logic [21:0] INTEGRATOR_RESET = 22'h200000,
    parameter logic        CELL_RESET       = 1'b0,
    // sigma-delta state that a preset load starts from (0 in the product)
    parameter logic [11:0] SIGMA_RESET      = 12'd0,
    parameter int          KP_ACQUIRE       = 12,
    parameter int          KP_MIDDLE        = 2,
    parameter int          KI_ACQUIRE       = 3072,
    parameter int          KI_MIDDLE        = 512,
    parameter int          KI_TRACK         = 11,
    parameter int          KI_BOOST         = 22
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  gear,
    input  logic        decision,
    input  logic        boost,
    input  logic [3:0]  setting,
    input  logic        load,
    input  logic [21:0] load_integrator,
    input  logic        load_cell,
    input  logic        load_preset,
    input  logic        load_mean,
    input  logic [21:0] mean,
    input  logic [10:0] fine_offset,
    output logic [9:0]  fine,
    output logic        cell_on,
    output logic [21:0] integrator,
    output logic        rail_high,
    output logic        rail_low,
    output logic signed [23:0] applied
);

    // -----------------------------------------------------------------------
    // Gains by gear
    // -----------------------------------------------------------------------
    // Proportional gains are whole fine LSB and integral steps 1/4096 LSB,
    // each a multiple of the bank setting, so that their edge move in ps
    // follows the cell's over bands and corners. The tracking step of
    // 11 S/4096 LSB against the cell's half step, S times half a bank unit
    // of 0.19 to 0.21 LSB, puts ki/kp at 1/35 to 1/40 in edge terms.
    // That step slews the code by only 0.013 to 0.021 LSB a cycle, so a
    // long run of equal decisions in tracking (boost) takes twice the
    // step until the decision turns. A locked loop's runs stay far shorter.
    localparam int         FRACTION_BITS = 12;
    localparam logic [1:0] ACQUIRE       = 2'd0;
    localparam logic [1:0] MIDDLE        = 2'd1;

    logic [7:0]  kp;
    logic [15:0] ki;

    always_comb begin
        case (gear)
            ACQUIRE: begin
                kp = 8'(KP_ACQUIRE) * 8'(setting);
                ki = 16'(KI_ACQUIRE) * 16'(setting);
            end
            MIDDLE: begin
                kp = 8'(KP_MIDDLE) * 8'(setting);
                ki = 16'(KI_MIDDLE) * 16'(setting);
            end
            default: begin
                kp = 8'd0;
                ki = boost ? 16'(KI_BOOST) * 16'(setting) : 16'(KI_TRACK) * 16'(setting);
            end
        endcase
    end

    // -----------------------------------------------------------------------
    // Integral path
    // -----------------------------------------------------------------------
    localparam logic [21:0] TOP = 22'h3fffff;

    logic [22:0] raised;
    logic [22:0] lowered;
    logic [21:0] integrator_next;

    always_comb begin
        raised  = {1'b0, integrator} + 23'(ki);
        lowered = {1'b0, integrator} - 23'(ki);
        if (decision)
            integrator_next = raised[22] ? TOP : raised[21:0];
        else
            integrator_next = lowered[22] ? 22'd0 : lowered[21:0];
    end

    assign rail_high = (integrator == TOP);
    assign rail_low  = (integrator == 22'd0);

    // -----------------------------------------------------------------------
    // Applied code, with the proportional path
    // -----------------------------------------------------------------------
    logic signed [23:0] proportional;

    assign proportional = decision ? $signed({4'b0000, kp, {FRACTION_BITS{1'b0}}})
                                   : -$signed({4'b0000, kp, {FRACTION_BITS{1'b0}}});
    assign applied      = $signed({2'b00, integrator_next}) + proportional;

    // -----------------------------------------------------------------------
    // Sigma-delta on the fraction
    // -----------------------------------------------------------------------
    logic [FRACTION_BITS-1:0] sigma;
    logic [FRACTION_BITS:0]   sigma_sum;

    assign sigma_sum = {1'b0, sigma} + {1'b0, integrator_next[FRACTION_BITS-1:0]};

    // -----------------------------------------------------------------------
    // Fine code
    // -----------------------------------------------------------------------
    logic signed [12:0] code;

    assign code = $signed({applied[23], applied[23:12]})
                + $signed({12'd0, sigma_sum[FRACTION_BITS]})
                + $signed({{2{fine_offset[10]}}, fine_offset});

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= INTEGRATOR_RESET;
            sigma      <= SIGMA_RESET;
            cell_on    <= CELL_RESET;
            fine       <= INTEGRATOR_RESET[21:12];
        end else if (load || load_mean) begin
            integrator <= load ? load_integrator : mean;
            sigma      <= (load && load_preset) ? SIGMA_RESET : '0;
            cell_on    <= load ? load_cell : cell_on;
            fine       <= load ? load_integrator[21:12] : mean[21:12];
        end else if (enable) begin
            integrator <= integrator_next;
            sigma      <= sigma_sum[FRACTION_BITS-1:0];
            cell_on    <= decision;
            if (code < 0)
                fine <= 10'd0;
            else if (code > 13'sd1023)
                fine <= 10'd1023;
            else
                fine <= code[9:0];
        end
    end

endmodule
