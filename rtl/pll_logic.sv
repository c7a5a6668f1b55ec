// ===========================================================================
// pll_logic.sv   loop logic top at the reference rate
// ===========================================================================
`timescale 1ps/1fs

module pll_logic #(
    parameter logic [7:0]  CONTROL_RESET    = 8'b00110001,
    parameter logic [4:0]  DIVIDE_RESET     = 5'd24,
    parameter logic [5:0]  BAND_RESET       = 6'd32,
    parameter logic [21:0] INTEGRATOR_RESET = 22'h200000,
    parameter logic        CELL_RESET       = 1'b0,
    // sigma-delta state of a preset start (0 in the product)
    parameter logic [11:0] SIGMA_RESET      = 12'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic        late,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_data,
    output logic [15:0] reg_read_data,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [3:0]  prop,
    output logic [3:0]  p,
    output logic        restart,
    output logic        en_req,
    output logic        regen_req,
    output logic        lock,
    output logic        cal_fail,
    output logic        decision,
    output logic        decision_valid,
    output logic        track,
    output logic        lol_event,
    output logic        raised,
    output logic [3:0]  state,
    output logic [21:0] integrator
);

    // -----------------------------------------------------------------------
    // Detector decision
    // -----------------------------------------------------------------------
    // The SAFF output is registered on the falling REF edge, half a period
    // after the comparison, to stay clear of the latch transition.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision       <= 1'b0;
            decision_valid <= 1'b0;
        end else begin
            decision       <= late;
            decision_valid <= late ^ early;
        end
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    logic        run;
    logic        preset_start;
    logic        preset_track;
    logic        hold_restart;
    logic        gate_allow;
    logic        regen;
    logic        preset_lock;
    logic        reload;
    logic        divide_error;
    logic [5:0]  preset_band;
    logic [21:0] preset_integrator;
    logic        preset_cell;
    logic [10:0] fine_offset;
    logic [3:0]  setting_offset;
    logic        lol_seen;
    logic        rail_used;
    logic        timeout_used;
    logic [3:0]  setting;
    logic [7:0]  counts_a_band;
    logic [15:0] status;
    logic        pulling;
    logic [7:0]  slips;
    logic [7:0]  pull_ins;
    logic [7:0]  band_moves;
    logic [7:0]  raises;
    logic [7:0]  longest;
    logic signed [8:0] correction_up;
    logic signed [8:0] correction_down;
    logic        known_up;
    logic        known_down;

    assign status = {5'd0, pulling, timeout_used, rail_used, state, lol_seen, divide_error,
                     cal_fail, lock};

    registers #(
        .CONTROL_RESET    (CONTROL_RESET),
        .DIVIDE_RESET     (DIVIDE_RESET),
        .BAND_RESET       (BAND_RESET),
        .INTEGRATOR_RESET (INTEGRATOR_RESET),
        .CELL_RESET       (CELL_RESET)
    ) registers (
        .clk               (clk),
        .rst_n             (rst_n),
        .write             (reg_write),
        .address           (reg_address),
        .data              (reg_data),
        .status            (status),
        .table_entry       ({counts_a_band, setting}),
        .events            ({band_moves, pull_ins, slips}),
        .records           ({known_down, 6'd0, correction_down, known_up, 6'd0, correction_up,
                             longest, raises}),
        .read_data         (reg_read_data),
        .run               (run),
        .preset_start      (preset_start),
        .preset_track      (preset_track),
        .hold_restart      (hold_restart),
        .gate_allow        (gate_allow),
        .regen             (regen),
        .preset_lock       (preset_lock),
        .reload            (reload),
        .p                 (p),
        .divide_error      (divide_error),
        .preset_band       (preset_band),
        .preset_integrator (preset_integrator),
        .preset_cell       (preset_cell),
        .fine_offset       (fine_offset),
        .setting_offset    (setting_offset)
    );

    // -----------------------------------------------------------------------
    // Band table and bank setting
    // -----------------------------------------------------------------------
    // The register offset moves every band's setting alike and is clamped
    // to 1..15, so that the cell never drops out.
    logic [3:0]        table_setting;
    logic signed [5:0] offset_setting;
    logic [9:0]        table_up;
    logic [9:0]        table_down;
    logic [9:0]        move_up_codes;
    logic [9:0]        move_down_codes;

    band_table band_table (
        .band          (band),
        .setting       (table_setting),
        .counts_a_band (counts_a_band),
        .move_up       (table_up),
        .move_down     (table_down)
    );

    // table steps with the corrections learned in lock
    logic signed [11:0] learned_up;
    logic signed [11:0] learned_down;

    assign learned_up      = $signed({2'b00, table_up}) + 12'(correction_up);
    assign learned_down    = $signed({2'b00, table_down}) + 12'(correction_down);
    assign move_up_codes   = (learned_up < 12'sd0) ? 10'd0
                           : (learned_up > 12'sd1023) ? 10'd1023 : learned_up[9:0];
    assign move_down_codes = (learned_down < 12'sd0) ? 10'd0
                           : (learned_down > 12'sd1023) ? 10'd1023 : learned_down[9:0];

    // second read port for the band correction's walk
    logic [5:0] walk_band;
    logic [7:0] walk_counts;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0] walk_setting;
    logic [9:0] walk_up;
    logic [9:0] walk_down;
    /* verilator lint_on UNUSEDSIGNAL */

    band_table walk_table (
        .band          (walk_band),
        .setting       (walk_setting),
        .counts_a_band (walk_counts),
        .move_up       (walk_up),
        .move_down     (walk_down)
    );

    assign offset_setting = $signed({2'b00, table_setting})
                          + $signed({{2{setting_offset[3]}}, setting_offset});
    assign setting        = (offset_setting < 6'sd1) ? 4'd1
                          : (offset_setting > 6'sd15) ? 4'd15 : offset_setting[3:0];

    // -----------------------------------------------------------------------
    // FB count and lock detection
    // -----------------------------------------------------------------------
    logic [7:0] fb_count;
    logic       detect_clear;
    logic       window_done;
    logic       count_ok;
    logic       count_off;
    logic       run_ok;
    logic [7:0] run_length;

    fb_counter fb_counter (
        .clk   (clk),
        .rst_n (rst_n),
        .fb    (fb),
        .count (fb_count)
    );

    lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .clear          (detect_clear),
        .decision_valid (decision_valid),
        .decision       (decision),
        .fb_count       (fb_count),
        .window_done    (window_done),
        .count_ok       (count_ok),
        .count_off      (count_off),
        .run_ok         (run_ok),
        .run_length     (run_length)
    );

    // -----------------------------------------------------------------------
    // Slips since lock
    // -----------------------------------------------------------------------
    logic              arm_slip;
    logic              slip;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [7:0] slip_difference;
    /* verilator lint_on UNUSEDSIGNAL */

    slip_detect slip_detect (
        .clk         (clk),
        .rst_n       (rst_n),
        .watch       (lock),
        .arm         (arm_slip),
        .window_done (window_done),
        .fb_count    (fb_count),
        .slip        (slip),
        .difference  (slip_difference)
    );

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic        filter_enable;
    logic [1:0]  gear;
    logic        restart_pulse;
    logic        filter_load;
    logic [21:0] load_integrator;
    logic        load_cell;
    logic        load_preset;
    logic        load_mean;
    logic        rail_high;
    logic        rail_low;
    logic        shift;
    logic [21:0] mean;
    logic signed [23:0] applied;
    logic        cell_on;
    logic        moving;
    logic        moving_up;

    sequencer #(
        .BAND_RESET (BAND_RESET)
    ) sequencer (
        .clk               (clk),
        .rst_n             (rst_n),
        .run               (run),
        .preset_start      (preset_start),
        .preset_track      (preset_track),
        .preset_lock       (preset_lock),
        .hold_restart      (hold_restart),
        .reload            (reload),
        .preset_band       (preset_band),
        .preset_integrator (preset_integrator),
        .preset_cell       (preset_cell),
        .fb_count          (fb_count),
        .walk_counts       (walk_counts),
        .rail_high         (rail_high),
        .rail_low          (rail_low),
        .integrator        (integrator),
        .cell_on           (cell_on),
        .move_up_codes     (move_up_codes),
        .move_down_codes   (move_down_codes),
        .slip              (slip),
        .shift             (shift),
        .window_done       (window_done),
        .count_ok          (count_ok),
        .count_off         (count_off),
        .run_ok            (run_ok),
        .run_length        (run_length),
        .raised            (raised),
        .band              (band),
        .walk_band         (walk_band),
        .filter_enable     (filter_enable),
        .gear              (gear),
        .track             (track),
        .filter_load       (filter_load),
        .load_integrator   (load_integrator),
        .load_cell         (load_cell),
        .load_preset       (load_preset),
        .load_mean         (load_mean),
        .detect_clear      (detect_clear),
        .restart           (restart_pulse),
        .arm_slip          (arm_slip),
        .pulling           (pulling),
        .slips             (slips),
        .pull_ins          (pull_ins),
        .band_moves        (band_moves),
        .moving            (moving),
        .moving_up         (moving_up),
        .lock              (lock),
        .cal_fail          (cal_fail),
        .lol_event         (lol_event),
        .lol_seen          (lol_seen),
        .rail_used         (rail_used),
        .timeout_used      (timeout_used),
        .state             (state)
    );

    // -----------------------------------------------------------------------
    // Raised gear and learned band steps
    // -----------------------------------------------------------------------
    // A run of equal decisions in lock, or a band move, raises the gear to
    // the middle gear's steps with lock held. The sequencer's loads of the
    // filter win over the raised gear's.
    logic        raise_load;
    logic [21:0] raise_value;
    logic        lock_before;
    logic        any_load;
    logic [21:0] any_value;
    logic [1:0]  gear_used;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_before <= 1'b0;
        else
            lock_before <= lock;
    end

    gear_raise gear_raise (
        .clk            (clk),
        .rst_n          (rst_n),
        .tracking       (track),
        .locked         (lock),
        .lock_entry     (lock && !lock_before),
        .move           (moving),
        .decision_valid (decision_valid && filter_enable),
        .decision       (decision),
        .run_length     (run_length),
        .outside_load   (filter_load),
        .outside_value  (load_integrator),
        .integrator     (integrator),
        .applied        (applied),
        .raised         (raised),
        .load           (raise_load),
        .load_value     (raise_value),
        .raises         (raises),
        .longest        (longest)
    );

    assign any_load  = filter_load || (raise_load && track);
    assign any_value = filter_load ? load_integrator : raise_value;
    assign gear_used = (raised && track) ? 2'd1 : gear;

    step_learn step_learn (
        .clk             (clk),
        .rst_n           (rst_n),
        .tracking        (track),
        .raised          (raised),
        .filter_load     (any_load || load_mean),
        .move            (moving),
        .move_up         (moving_up),
        .band            (band),
        .table_codes     (moving_up ? table_up : table_down),
        .integrator      (integrator[21:8]),
        .correction_up   (correction_up),
        .correction_down (correction_down),
        .known_up        (known_up),
        .known_down      (known_down)
    );

    // -----------------------------------------------------------------------
    // Loop filter
    // -----------------------------------------------------------------------
    localparam int BOOST_RUN = 24;

    loop_filter #(
        .INTEGRATOR_RESET (INTEGRATOR_RESET),
        .CELL_RESET       (CELL_RESET),
        .SIGMA_RESET      (SIGMA_RESET)
    ) loop_filter (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (filter_enable && decision_valid),
        .gear            (gear_used),
        .decision        (decision),
        .boost           (run_length >= 8'(BOOST_RUN)),
        .setting         (setting),
        .load            (any_load),
        .load_integrator (any_value),
        .load_cell       (filter_load ? load_cell : cell_on),
        .load_preset     (filter_load && load_preset),
        .load_mean       (load_mean),
        .mean            (mean),
        .fine_offset     (fine_offset),
        .fine            (fine),
        .cell_on         (cell_on),
        .integrator      (integrator),
        .rail_high       (rail_high),
        .rail_low        (rail_low),
        .applied         (applied)
    );

    // -----------------------------------------------------------------------
    // Gear shift
    // -----------------------------------------------------------------------
    gear_shift gear_shift (
        .clk        (clk),
        .rst_n      (rst_n),
        .clear      (detect_clear),
        .enable     (decision_valid && (gear != 2'd2) && filter_enable),
        .middle     (gear == 2'd1),
        .applied    (applied),
        .run_length (run_length),
        .fb_count   (fb_count),
        .shift      (shift),
        .mean       (mean)
    );

    // -----------------------------------------------------------------------
    // Bank code, divider restart, gate and mode requests
    // -----------------------------------------------------------------------
    // The divider is held in restart while the logic is in reset, so that
    // its first FB edge follows a known DCO edge.
    assign prop      = cell_on ? setting : 4'd0;
    assign restart   = restart_pulse || !rst_n;
    assign en_req    = lock && gate_allow;
    assign regen_req = regen;

endmodule
