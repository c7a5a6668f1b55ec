// ===========================================================================
// registers.sv   control, preset and status registers
// ===========================================================================
`timescale 1ps/1fs

module registers #(
    parameter logic [7:0]  CONTROL_RESET    = 8'b00110001,
    parameter logic [4:0]  DIVIDE_RESET     = 5'd24,
    parameter logic [5:0]  BAND_RESET       = 6'd32,
    parameter logic [21:0] INTEGRATOR_RESET = 22'h200000,
    parameter logic        CELL_RESET       = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    input  logic [15:0] status,
    input  logic [11:0] table_entry,
    input  logic [23:0] events,
    input  logic [47:0] records,
    output logic [15:0] read_data,
    output logic        run,
    output logic        preset_start,
    output logic        preset_track,
    output logic        hold_restart,
    output logic        gate_allow,
    output logic        regen,
    output logic        preset_lock,
    output logic        reload,
    output logic [3:0]  p,
    output logic        divide_error,
    output logic [5:0]  preset_band,
    output logic [21:0] preset_integrator,
    output logic        preset_cell,
    output logic [10:0] fine_offset,
    output logic [3:0]  setting_offset
);

    // -----------------------------------------------------------------------
    // Register map
    // -----------------------------------------------------------------------
    localparam logic [3:0] CONTROL    = 4'd0;
    localparam logic [3:0] DIVIDE     = 4'd1;
    localparam logic [3:0] BAND       = 4'd2;
    localparam logic [3:0] INTEGER    = 4'd3;
    localparam logic [3:0] FRACTION   = 4'd4;
    localparam logic [3:0] OFFSET     = 4'd5;
    localparam logic [3:0] STATUS     = 4'd6;
    localparam logic [3:0] SETTING    = 4'd7;
    localparam logic [3:0] ENTRY      = 4'd8;
    localparam logic [3:0] SLIPS      = 4'd9;
    localparam logic [3:0] PULL_INS   = 4'd10;
    localparam logic [3:0] MOVES      = 4'd11;
    localparam logic [3:0] RAISES     = 4'd12;
    localparam logic [3:0] LONGEST    = 4'd13;
    localparam logic [3:0] STEP_UP    = 4'd14;
    localparam logic [3:0] STEP_DOWN  = 4'd15;

    logic [7:0] control;
    logic [4:0] divide;

    assign run          = control[0];
    assign preset_start = control[1];
    assign preset_track = control[2];
    assign hold_restart = control[3];
    assign gate_allow   = control[4];
    assign regen        = control[5];
    assign preset_lock  = control[7];
    assign p            = 4'(divide - 5'd16);

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control           <= CONTROL_RESET;
            reload            <= 1'b0;
            divide            <= DIVIDE_RESET;
            divide_error      <= 1'b0;
            preset_band       <= BAND_RESET;
            preset_integrator <= INTEGRATOR_RESET;
            preset_cell       <= CELL_RESET;
            fine_offset       <= 11'd0;
            setting_offset    <= 4'd0;
        end else begin
            reload <= write && address == CONTROL && data[6];
            if (write) begin
                case (address)
                    // Bit 6 is the reload strobe and is not stored.
                    CONTROL:  control <= {data[7], 1'b0, data[5:0]};
                    DIVIDE: begin
                        if (data[4:0] >= 5'd20 && data[4:0] <= 5'd26 && data[15:5] == 11'd0) begin
                            divide       <= data[4:0];
                            divide_error <= 1'b0;
                        end else begin
                            divide_error <= 1'b1;
                        end
                    end
                    BAND:     preset_band              <= data[5:0];
                    INTEGER:  preset_integrator[21:12] <= data[9:0];
                    FRACTION: {preset_cell, preset_integrator[11:0]} <= data[12:0];
                    OFFSET:   fine_offset              <= data[10:0];
                    SETTING:  setting_offset           <= data[3:0];
                    default: ;
                endcase
            end
        end
    end

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------
    always_comb begin
        case (address)
            CONTROL:  read_data = {8'd0, control};
            DIVIDE:   read_data = {11'd0, divide};
            BAND:     read_data = {10'd0, preset_band};
            INTEGER:  read_data = {6'd0, preset_integrator[21:12]};
            FRACTION: read_data = {3'd0, preset_cell, preset_integrator[11:0]};
            OFFSET:   read_data = {5'd0, fine_offset};
            STATUS:   read_data = status;
            SETTING:  read_data = {12'd0, setting_offset};
            ENTRY:    read_data = {4'd0, table_entry};
            SLIPS:    read_data = {8'd0, events[7:0]};
            PULL_INS: read_data = {8'd0, events[15:8]};
            MOVES:    read_data = {8'd0, events[23:16]};
            RAISES:   read_data = {8'd0, records[7:0]};
            LONGEST:  read_data = {8'd0, records[15:8]};
            STEP_UP:  read_data = records[31:16];
            STEP_DOWN:read_data = records[47:32];
            default:  read_data = 16'd0;
        endcase
    end

endmodule
