// ===========================================================================
// sequencer.sv   start-up, band search, gears, lock and fail
// ===========================================================================
`timescale 1ps/1fs

module sequencer #(
    parameter logic [5:0] BAND_RESET = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        preset_start,
    input  logic        preset_track,
    input  logic        hold_restart,
    input  logic        reload,
    input  logic [5:0]  preset_band,
    input  logic [16:0] preset_integrator,
    input  logic        preset_cell,
    input  logic [7:0]  fb_count,
    input  logic        decision_valid,
    input  logic        decision,
    input  logic        rail_high,
    input  logic        rail_low,
    input  logic        window_done,
    input  logic        count_ok,
    input  logic        count_off,
    input  logic        run_ok,
    input  logic [6:0]  run_length,
    output logic [5:0]  band,
    output logic        filter_enable,
    output logic        track,
    output logic        filter_load,
    output logic [16:0] load_integrator,
    output logic        load_cell,
    output logic        load_mean,
    output logic        detect_clear,
    output logic        restart,
    output logic        lock,
    output logic        cal_fail,
    output logic        lol_event,
    output logic        lol_seen,
    output logic [3:0]  state
);

    // -----------------------------------------------------------------------
    // States
    // -----------------------------------------------------------------------
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] LOAD        = 4'd1;
    localparam logic [3:0] SETTLE      = 4'd2;
    localparam logic [3:0] SEARCH      = 4'd3;
    localparam logic [3:0] ACQUIRE_GO  = 4'd4;
    localparam logic [3:0] ACQUIRE     = 4'd5;
    localparam logic [3:0] SHIFT       = 4'd6;
    localparam logic [3:0] TRACK       = 4'd7;
    localparam logic [3:0] LOCKED      = 4'd8;
    localparam logic [3:0] FAIL        = 4'd9;

    localparam logic [16:0] MID_SCALE  = 17'h10000;

    logic [9:0] timer;
    logic [2:0] bit_index;
    logic       settling;
    logic [7:0] window_start;
    logic [7:0] window_count;
    logic [7:0] window_length;
    logic [3:0] sign_changes;
    logic       last_decision;
    logic       rail_used;
    logic [3:0] windows_failed;
    logic       railed;
    logic       lost;

    assign window_count = fb_count - window_start;
    // The load and clear from ACQUIRE_GO land at the end of the first
    // acquisition cycle, so the rail is ignored until the second.
    assign railed       = (rail_high || rail_low) && run_length >= 7'd32
                          && timer >= 10'd2;
    assign lost         = (window_done && count_off) || run_length >= 7'd64
                          || rail_high || rail_low;

    always_comb begin
        case (bit_index)
            3'd5, 3'd4, 3'd3: window_length = 8'd16;
            3'd2:             window_length = 8'd32;
            3'd1:             window_length = 8'd64;
            default:          window_length = 8'd128;
        endcase
    end

    assign filter_enable = (state == ACQUIRE) || (state == TRACK) || (state == LOCKED);
    assign track         = (state == TRACK) || (state == LOCKED) || (state == SHIFT);
    assign lock          = (state == LOCKED);
    assign cal_fail      = (state == FAIL);

    // -----------------------------------------------------------------------
    // State machine
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            band            <= BAND_RESET;
            timer           <= 10'd0;
            bit_index       <= 3'd5;
            settling        <= 1'b1;
            window_start    <= 8'd0;
            sign_changes    <= 4'd0;
            last_decision   <= 1'b0;
            rail_used       <= 1'b0;
            windows_failed  <= 4'd0;
            filter_load     <= 1'b0;
            load_integrator <= MID_SCALE;
            load_cell       <= 1'b0;
            load_mean       <= 1'b0;
            detect_clear    <= 1'b1;
            restart         <= 1'b0;
            lol_event       <= 1'b0;
            lol_seen        <= 1'b0;
        end else begin
            filter_load  <= 1'b0;
            load_mean    <= 1'b0;
            detect_clear <= 1'b0;
            restart      <= 1'b0;
            lol_event    <= 1'b0;
            timer        <= timer + 10'd1;

            if (reload) begin
                state <= IDLE;
            end else begin
                case (state)

                    // Preset or cold start
                    IDLE: begin
                        if (run)
                            state <= preset_start ? LOAD : SETTLE;
                        timer           <= 10'd0;
                        rail_used       <= 1'b0;
                        filter_load     <= 1'b1;
                        load_integrator <= preset_start ? preset_integrator : MID_SCALE;
                        load_cell       <= preset_start ? preset_cell : 1'b0;
                        band            <= preset_start ? preset_band : 6'd32;
                    end

                    LOAD: begin
                        detect_clear   <= 1'b1;
                        windows_failed <= 4'd0;
                        timer          <= 10'd0;
                        sign_changes   <= 4'd0;
                        state          <= preset_track ? TRACK : ACQUIRE;
                    end

                    // Codes at mid-scale while the bias settles
                    SETTLE: begin
                        filter_load     <= 1'b1;
                        load_integrator <= MID_SCALE;
                        load_cell       <= 1'b0;
                        band            <= 6'd32;
                        bit_index       <= 3'd5;
                        settling        <= 1'b1;
                        if (timer == 10'd15) begin
                            timer <= 10'd0;
                            state <= SEARCH;
                        end
                    end

                    // Binary band search
                    SEARCH: begin
                        if (settling) begin
                            if (timer == 10'd3) begin
                                timer        <= 10'd0;
                                settling     <= 1'b0;
                                window_start <= fb_count;
                            end
                        end else if (timer == 10'(window_length) - 10'd1) begin
                            timer    <= 10'd0;
                            settling <= 1'b1;
                            if (window_count > window_length)
                                band[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                state     <= ACQUIRE_GO;
                                rail_used <= 1'b0;
                            end else begin
                                bit_index            <= bit_index - 3'd1;
                                band[bit_index - 1]  <= 1'b1;
                            end
                        end
                    end

                    // Divider restart on a REF edge
                    ACQUIRE_GO: begin
                        restart         <= 1'b1;
                        filter_load     <= 1'b1;
                        load_integrator <= MID_SCALE;
                        load_cell       <= 1'b0;
                        detect_clear    <= 1'b1;
                        sign_changes    <= 4'd0;
                        timer           <= 10'd0;
                        state           <= ACQUIRE;
                    end

                    // Acquisition gear
                    ACQUIRE: begin
                        if (decision_valid) begin
                            last_decision <= decision;
                            if (decision != last_decision && sign_changes != 4'd15)
                                sign_changes <= sign_changes + 4'd1;
                        end
                        if (railed) begin
                            if (rail_used || (rail_high && band == 6'd63)
                                          || (rail_low && band == 6'd0)) begin
                                state <= FAIL;
                            end else begin
                                rail_used <= 1'b1;
                                band      <= rail_high ? band + 6'd1 : band - 6'd1;
                                state     <= ACQUIRE_GO;
                            end
                        end else if (timer[4:0] == 5'd0) begin
                            window_start <= fb_count;
                            if (timer != 10'd0 && sign_changes >= 4'd8
                                && window_count >= 8'd31 && window_count <= 8'd33)
                                state <= SHIFT;
                        end else if (timer == 10'd1023) begin
                            state <= FAIL;
                        end
                    end

                    // Gear shift onto the block mean
                    SHIFT: begin
                        load_mean      <= 1'b1;
                        detect_clear   <= 1'b1;
                        windows_failed <= 4'd0;
                        state          <= TRACK;
                    end

                    // Tracking gear, lock window
                    TRACK: begin
                        if (window_done) begin
                            if (count_ok && run_ok)
                                state <= LOCKED;
                            else if (windows_failed == 4'd15)
                                state <= FAIL;
                            else
                                windows_failed <= windows_failed + 4'd1;
                        end
                    end

                    // Locked, loss of lock armed
                    LOCKED: begin
                        if (lost) begin
                            lol_event <= 1'b1;
                            lol_seen  <= 1'b1;
                            if (!hold_restart) begin
                                timer <= 10'd0;
                                state <= SETTLE;
                            end
                        end
                    end

                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
