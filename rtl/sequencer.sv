// ===========================================================================
// sequencer.sv   start-up, band search, gears, lock and fail
// ===========================================================================
`timescale 1ps/1fs

module sequencer #(
    parameter logic [5:0] BAND_RESET = 6'd32,
    parameter int         TIMEOUT         = 512,
    parameter int         END_MARGIN      = 2,
    parameter int         PULL_TIMEOUT    = 768,
    parameter int         HELD_CYCLES     = 256,
    parameter int         MOVE_MARGIN     = 128,
    parameter int         MOVE_HYSTERESIS = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        preset_start,
    input  logic        preset_track,
    input  logic        preset_lock,
    input  logic        hold_restart,
    input  logic        reload,
    input  logic [5:0]  preset_band,
    input  logic [21:0] preset_integrator,
    input  logic        preset_cell,
    input  logic [7:0]  fb_count,
    input  logic [7:0]  walk_counts,
    input  logic        rail_high,
    input  logic        rail_low,
    input  logic [21:0] integrator,
    input  logic        cell_on,
    input  logic [9:0]  move_up_codes,
    input  logic [9:0]  move_down_codes,
    input  logic        slip,
    input  logic        shift,
    input  logic        window_done,
    input  logic        count_ok,
    input  logic        count_off,
    input  logic        run_ok,
    input  logic [7:0]  run_length,
    input  logic        raised,
    output logic [5:0]  band,
    output logic [5:0]  walk_band,
    output logic        filter_enable,
    output logic [1:0]  gear,
    output logic        track,
    output logic        filter_load,
    output logic [21:0] load_integrator,
    output logic        load_cell,
    output logic        load_preset,
    output logic        load_mean,
    output logic        detect_clear,
    output logic        restart,
    output logic        arm_slip,
    output logic        pulling,
    output logic [7:0]  slips,
    output logic [7:0]  pull_ins,
    output logic [7:0]  band_moves,
    output logic        moving,
    output logic        moving_up,
    output logic        lock,
    output logic        cal_fail,
    output logic        lol_event,
    output logic        lol_seen,
    output logic        rail_used,
    output logic        timeout_used,
    output logic [3:0]  state
);

    // -----------------------------------------------------------------------
    // States
    // -----------------------------------------------------------------------
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] LOAD    = 4'd1;
    localparam logic [3:0] SETTLE  = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] CORRECT = 4'd4;
    localparam logic [3:0] RESTART = 4'd5;
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] MIDDLE  = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] LOCKED  = 4'd9;
    localparam logic [3:0] FAIL    = 4'd10;

    localparam logic [21:0] MID_SCALE  = 22'h200000;
    localparam logic [5:0]  MID_BAND   = 6'd32;
    localparam logic [9:0]  LONG_COUNT = 10'd256;

    logic [9:0]  timer;
    logic [2:0]  bit_index;
    logic        settling;
    logic [7:0]  window_start;
    logic [7:0]  window_count;
    logic [8:0]  window_length;
    logic [7:0]  first_half;
    logic        window_fast;
    logic        keep_integrator;
    logic        recovery_armed;

    assign window_count = fb_count - window_start;

    always_comb begin
        case (bit_index)
            3'd5, 3'd4, 3'd3: window_length = 9'd16;
            3'd2:             window_length = 9'd32;
            3'd1:             window_length = 9'd64;
            default:          window_length = 9'd256;
        endcase
    end

    // -----------------------------------------------------------------------
    // Band correction from the last long count
    // -----------------------------------------------------------------------
    // The last window is 256 cycles, so that a target near the rounding
    // point between two bands is judged to half a count of 128 cycles. It is
    // counted in two halves of 128, because the FB counter has 8 bits, and
    // the remainder stays in sixteenths of a 128-cycle count, the unit of the
    // table's counts a band.
    // The error is walked off one band a cycle, each band crossed taking its
    // own counts from the table (walk_band addresses it), and the walk stops
    // once less than half the next band's counts remains. The band steps are
    // uneven, so one band's counts would misjudge a walk of two or more. The
    // remainder carries the 4 fraction bits of the table's counts. A band
    // more than END_MARGIN past an end stop fails at once, because the fine
    // bank reaches only about a band and a half beyond the last band.
    logic [5:0]         measured_band;
    logic               too_fast;
    logic signed [13:0] remainder;
    logic [5:0]         steps;
    logic [8:0]         long_count;
    logic [9:0]         count_error;
    logic [8:0]         error_size;
    logic               subtract;
    logic signed [7:0]  corrected;
    logic               beyond;
    logic signed [7:0]  walked;

    assign long_count  = {1'b0, first_half} + {1'b0, window_count};
    assign count_error = {1'b0, long_count} - LONG_COUNT;
    assign error_size  = count_error[9] ? 9'(-count_error) : count_error[8:0];
    assign window_fast = (bit_index == 3'd0) ? count_error[9] == 1'b0 && count_error != 10'd0
                                             : {1'b0, window_count} > window_length;
    assign subtract    = ($signed({remainder, 1'b0}) >= $signed({7'd0, walk_counts})) && steps != 6'd63;
    assign corrected   = too_fast ? $signed({2'b00, measured_band}) - $signed({2'b00, steps})
                                  : $signed({2'b00, measured_band}) + $signed({2'b00, steps});
    assign walked      = too_fast ? corrected - 8'sd1 : corrected;
    assign walk_band   = (walked < 8'sd0) ? 6'd0 : (walked > 8'sd63) ? 6'd63 : walked[5:0];
    assign beyond      = (corrected < -$signed(8'(END_MARGIN)))
                         || (corrected > 8'sd63 + $signed(8'(END_MARGIN)));

    // -----------------------------------------------------------------------
    // Rails, timeout and loss of lock
    // -----------------------------------------------------------------------
    // The load and clear from RESTART land at the end of the first
    // acquisition cycle, so the rail is ignored until the second. Rail steps
    // and the timeout are disarmed in a preset tracking run and after a held
    // loss of lock, so that the band never moves there. A run of equal
    // decisions in lock is a slew, not a wrong frequency, so it raises the
    // gear (gear_raise) and never drops lock. Lock drops on a slip, a 64-cycle
    // count off by two or a railed integrator.
    logic railed;
    logic timed_out;
    logic lost;

    assign railed    = recovery_armed && (rail_high || rail_low) && run_length >= 8'd32 && timer >= 10'd2;
    assign timed_out = recovery_armed && timer == 10'(TIMEOUT - 1);
    assign lost      = (window_done && count_off) || rail_high || rail_low || slip;

    // -----------------------------------------------------------------------
    // Pull-in after a loss of lock
    // -----------------------------------------------------------------------
    // A loss of lock first pulls in from the present band in the middle
    // gear, without a divider restart, so that the FB count survives. A
    // pull-in fails when it times out, when its 64-cycle count is off by two
    // or more, or when the lock it reaches is lost within HELD_CYCLES. The
    // second failure, or a railed fine code, starts a band search.
    logic       pull_failed;
    logic       fresh;
    logic       pull_lost;

    assign pull_lost = (timer >= 10'(PULL_TIMEOUT - 1)) || (window_done && count_off);

    // -----------------------------------------------------------------------
    // Band move near a rail of the fine code
    // -----------------------------------------------------------------------
    // A fine code within MOVE_MARGIN of a rail moves the band by one, and the
    // integrator by that band step in fine codes from the table. The move is
    // armed again only once the code lies MOVE_HYSTERESIS inside both
    // trigger levels. The filter takes its load a cycle after the sequencer
    // raises it, so the band follows a cycle late too and both reach the DCO
    // on the same REF edge.
    localparam logic [9:0] HIGH_LEVEL   = 10'(1024 - MOVE_MARGIN);
    localparam logic [9:0] LOW_LEVEL    = 10'(MOVE_MARGIN);
    localparam logic [9:0] INSIDE_HIGH  = 10'(1023 - MOVE_MARGIN - MOVE_HYSTERESIS);
    localparam logic [9:0] INSIDE_LOW   = 10'(MOVE_MARGIN + MOVE_HYSTERESIS);

    logic        move_armed;
    logic        move_pending;
    logic        pending_up;
    logic [9:0]  code_now;
    logic        move_enabled;
    logic        move_up;
    logic        move_down;
    logic [22:0] moved_up;
    logic [22:0] moved_down;

    assign code_now     = integrator[21:12];
    assign move_enabled = move_armed && !move_pending && ((state == TRACK) || (state == LOCKED)
                                         || (state == MIDDLE && pulling));
    assign move_up      = move_enabled && code_now >= HIGH_LEVEL && band != 6'd63;
    assign move_down    = move_enabled && code_now < LOW_LEVEL && band != 6'd0;
    assign moved_up     = {1'b0, integrator} - {1'b0, move_up_codes, 12'd0};
    assign moved_down   = {1'b0, integrator} + {1'b0, move_down_codes, 12'd0};

    // -----------------------------------------------------------------------
    // Outputs by state
    // -----------------------------------------------------------------------
    assign filter_enable = (state == ACQUIRE) || (state == MIDDLE) || (state == TRACK)
                           || (state == LOCKED);
    assign gear          = (state == ACQUIRE) ? 2'd0 : (state == MIDDLE) ? 2'd1 : 2'd2;
    assign track         = (state == TRACK) || (state == LOCKED);
    assign lock          = (state == LOCKED);
    assign moving        = move_pending;
    assign moving_up     = pending_up;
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
            first_half      <= 8'd0;
            measured_band   <= BAND_RESET;
            too_fast        <= 1'b0;
            remainder       <= 14'sd0;
            steps           <= 6'd0;
            keep_integrator <= 1'b0;
            recovery_armed  <= 1'b0;
            rail_used       <= 1'b0;
            timeout_used    <= 1'b0;
            filter_load     <= 1'b0;
            load_integrator <= MID_SCALE;
            load_cell       <= 1'b0;
            load_preset     <= 1'b0;
            load_mean       <= 1'b0;
            detect_clear    <= 1'b1;
            restart         <= 1'b0;
            lol_event       <= 1'b0;
            lol_seen        <= 1'b0;
            arm_slip        <= 1'b0;
            pulling         <= 1'b0;
            pull_failed     <= 1'b0;
            fresh           <= 1'b0;
            move_armed      <= 1'b1;
            move_pending    <= 1'b0;
            pending_up      <= 1'b0;
            slips           <= 8'd0;
            pull_ins        <= 8'd0;
            band_moves      <= 8'd0;
        end else begin
            filter_load  <= 1'b0;
            load_mean    <= 1'b0;
            detect_clear <= 1'b0;
            restart      <= 1'b0;
            lol_event    <= 1'b0;
            arm_slip     <= 1'b0;
            timer        <= timer + 10'd1;
            move_pending <= 1'b0;
            if (code_now >= INSIDE_LOW && code_now <= INSIDE_HIGH)
                move_armed <= 1'b1;
            if (move_pending)
                band <= pending_up ? band + 6'd1 : band - 6'd1;

            if (reload) begin
                state <= IDLE;
            end else if (move_up || move_down) begin
                // band move, in any gear that allows it
                move_pending    <= 1'b1;
                pending_up      <= move_up;
                filter_load     <= 1'b1;
                load_integrator <= move_up ? (moved_up[22] ? 22'd0 : moved_up[21:0])
                                           : (moved_down[22] ? 22'h3fffff : moved_down[21:0]);
                load_cell       <= cell_on;
                load_preset     <= 1'b0;
                move_armed      <= 1'b0;
                if (band_moves != 8'd255)
                    band_moves <= band_moves + 8'd1;
            end else begin
                case (state)

                    // Preset or cold start. A preset into lock goes straight
                    // to LOCKED, so that lock is asserted from the first REF
                    // edge. The filter's load still wins over its first
                    // decision, as it does through LOAD and TRACK.
                    IDLE: begin
                        if (run && preset_start && preset_track && preset_lock) begin
                            detect_clear    <= 1'b1;
                            keep_integrator <= 1'b1;
                            recovery_armed  <= 1'b0;
                            state           <= LOCKED;
                        end else if (run) begin
                            state <= preset_start ? LOAD : SETTLE;
                        end
                        timer           <= 10'd0;
                        rail_used       <= 1'b0;
                        timeout_used    <= 1'b0;
                        pulling         <= 1'b0;
                        pull_failed     <= 1'b0;
                        fresh           <= 1'b0;
                        slips           <= 8'd0;
                        pull_ins        <= 8'd0;
                        band_moves      <= 8'd0;
                        filter_load     <= 1'b1;
                        load_integrator <= preset_start ? preset_integrator : MID_SCALE;
                        load_cell       <= preset_start ? preset_cell : 1'b0;
                        load_preset     <= preset_start;
                        band            <= preset_start ? preset_band : MID_BAND;
                    end

                    LOAD: begin
                        detect_clear    <= 1'b1;
                        timer           <= 10'd0;
                        keep_integrator <= 1'b1;
                        recovery_armed  <= !preset_track;
                        state           <= preset_track ? TRACK : RESTART;
                    end

                    // Codes at mid-scale while the bias settles. A restart
                    // of the search enters with the timer at its end.
                    SETTLE: begin
                        filter_load     <= 1'b1;
                        load_integrator <= MID_SCALE;
                        load_cell       <= 1'b0;
                        load_preset     <= 1'b0;
                        band            <= MID_BAND;
                        bit_index       <= 3'd5;
                        settling        <= 1'b1;
                        keep_integrator <= 1'b0;
                        recovery_armed  <= 1'b1;
                        pulling         <= 1'b0;
                        pull_failed     <= 1'b0;
                        fresh           <= 1'b0;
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
                        end else if (bit_index == 3'd0 && timer == 10'd127) begin
                            first_half   <= window_count;
                            window_start <= fb_count;
                        end else if (timer == 10'(window_length) - 10'd1) begin
                            timer    <= 10'd0;
                            settling <= 1'b1;
                            if (window_fast)
                                band[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                measured_band <= band;
                                too_fast      <= window_fast;
                                remainder     <= $signed({2'b00, error_size, 3'd0});
                                steps         <= 6'd0;
                                state         <= CORRECT;
                            end else begin
                                bit_index           <= bit_index - 3'd1;
                                band[bit_index - 1] <= 1'b1;
                            end
                        end
                    end

                    // Band from the last 256-cycle count
                    CORRECT: begin
                        if (subtract) begin
                            remainder <= remainder - $signed({6'd0, walk_counts});
                            steps     <= steps + 6'd1;
                        end else if (beyond) begin
                            state <= FAIL;
                        end else begin
                            if (corrected < 0)
                                band <= 6'd0;
                            else if (corrected > 8'sd63)
                                band <= 6'd63;
                            else
                                band <= corrected[5:0];
                            state <= RESTART;
                        end
                    end

                    // Divider restart on a REF edge
                    RESTART: begin
                        restart      <= 1'b1;
                        detect_clear <= 1'b1;
                        timer        <= 10'd0;
                        if (!keep_integrator) begin
                            filter_load     <= 1'b1;
                            load_integrator <= MID_SCALE;
                            load_cell       <= 1'b0;
                            load_preset     <= 1'b0;
                        end
                        state <= ACQUIRE;
                    end

                    // Pull-in from the present band
                    ACQUIRE, MIDDLE, TRACK: if (pulling) begin
                        if (rail_high || rail_low || (pull_lost && pull_failed)) begin
                            rail_used    <= 1'b0;
                            timeout_used <= 1'b0;
                            timer        <= 10'd15;
                            state        <= SETTLE;
                        end else if (pull_lost) begin
                            pull_failed  <= 1'b1;
                            timer        <= 10'd0;
                            detect_clear <= 1'b1;
                            state        <= MIDDLE;
                            if (pull_ins != 8'd255)
                                pull_ins <= pull_ins + 8'd1;
                        end else if (state != TRACK) begin
                            if (shift) begin
                                load_mean    <= 1'b1;
                                detect_clear <= 1'b1;
                                state        <= TRACK;
                            end
                        end else if (window_done && count_ok && run_ok && !raised) begin
                            fresh    <= 1'b1;
                            timer    <= 10'd0;
                            arm_slip <= 1'b1;
                            state    <= LOCKED;
                        end

                    // Acquisition, middle and tracking gears
                    end else begin
                        if (railed) begin
                            if (rail_used || (rail_high && band == 6'd63)
                                          || (rail_low && band == 6'd0)) begin
                                state <= FAIL;
                            end else begin
                                rail_used       <= 1'b1;
                                keep_integrator <= 1'b0;
                                band            <= rail_high ? band + 6'd1 : band - 6'd1;
                                state           <= RESTART;
                            end
                        end else if (timed_out) begin
                            if (timeout_used) begin
                                state <= FAIL;
                            end else begin
                                timeout_used <= 1'b1;
                                timer        <= 10'd15;
                                state        <= SETTLE;
                            end
                        end else if (state != TRACK) begin
                            if (shift) begin
                                load_mean    <= 1'b1;
                                detect_clear <= 1'b1;
                                state        <= (state == ACQUIRE) ? MIDDLE : TRACK;
                            end
                        end else if (window_done && count_ok && run_ok && !raised) begin
                            timer    <= 10'd0;
                            arm_slip <= 1'b1;
                            state    <= LOCKED;
                        end
                    end

                    // Locked, loss of lock armed. A lock held for HELD_CYCLES
                    // clears the record of failed pull-ins.
                    LOCKED: begin
                        if (timer == 10'(HELD_CYCLES - 1)) begin
                            fresh       <= 1'b0;
                            pull_failed <= 1'b0;
                        end
                        if (lost) begin
                            lol_event <= 1'b1;
                            lol_seen  <= 1'b1;
                            if (slip && slips != 8'd255)
                                slips <= slips + 8'd1;
                            if (hold_restart) begin
                                detect_clear   <= 1'b1;
                                recovery_armed <= 1'b0;
                                state          <= TRACK;
                            end else if (rail_high || rail_low || (fresh && pull_failed)) begin
                                rail_used    <= 1'b0;
                                timeout_used <= 1'b0;
                                timer        <= 10'd15;
                                state        <= SETTLE;
                            end else begin
                                pulling      <= 1'b1;
                                pull_failed  <= fresh;
                                timer        <= 10'd0;
                                detect_clear <= 1'b1;
                                state        <= MIDDLE;
                                if (pull_ins != 8'd255)
                                    pull_ins <= pull_ins + 8'd1;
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
