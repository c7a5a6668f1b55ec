// ===========================================================================
// step_learn.sv   band-move steps learned in lock
// ===========================================================================
`timescale 1ps/1fs

module step_learn #(
    parameter int ENTRIES     = 4,
    parameter int MOST_BLOCKS = 31
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              tracking,
    input  logic              raised,
    input  logic              filter_load,
    input  logic              move,
    input  logic              move_up,
    input  logic [5:0]        band,
    input  logic [9:0]        table_codes,
    input  logic [13:0]       integrator,
    output logic signed [8:0] correction_up,
    output logic signed [8:0] correction_down,
    output logic              known_up,
    output logic              known_down
);

    // -----------------------------------------------------------------------
    // 64-cycle means of the integrator
    // -----------------------------------------------------------------------
    // A block is clean when it ran whole in the tracking gear with no load
    // of the filter. The integrator comes in, and means go out, in 1/16
    // fine LSB.
    logic [5:0]  block_cycle;
    logic [19:0] block_sum;
    logic [19:0] block_total;
    logic        block_clean;
    logic        block_done;
    logic        clean_now;
    logic [13:0] mean_now;
    logic [13:0] means [4];
    logic [2:0]  clean_blocks;

    assign block_total = block_sum + 20'(integrator);
    assign block_done  = tracking && block_cycle == 6'd63;
    assign clean_now   = block_clean && !raised && !filter_load;
    assign mean_now    = block_total[19:6];

    // -----------------------------------------------------------------------
    // Measurement of one move
    // -----------------------------------------------------------------------
    // A move learns when the four blocks before it and the cycles since are
    // clean (the move's own load aside), so that no raise fell in the 256
    // cycles or more before it.
    // Each side of the move is the mean of two clean blocks: the last two
    // before it, and the first two after the last return to the tracking
    // gear. The side before is carried forward block by block to the side
    // after by the slope of the four clean blocks before the move, so that
    // a drift does not enter the step. Two adjacent blocks alone give a
    // slope that the limit cycle's leftovers put a code or two off over the
    // settling. Raises after the move are part of its settling. A second
    // move, a loss of tracking or MOST_BLOCKS blocks without two clean ones
    // abandon the measurement. Sums below are four times the step, in 1/16
    // LSB.
    logic               waiting;
    logic               returned;
    logic               after_ready;
    logic [4:0]         blocks;
    logic               measured_up;
    logic [5:0]         measured_pair;
    logic [9:0]         measured_table;
    logic signed [19:0] carried;
    logic signed [19:0] carried_next;
    logic signed [16:0] slope;
    logic signed [19:0] after;
    logic signed [19:0] step;
    logic signed [19:0] error;
    logic signed [13:0] error_codes;
    logic signed [8:0]  learned;
    logic               learn_ready;

    assign carried_next = carried + 20'(slope);
    assign after        = $signed({4'd0, {1'b0, mean_now} + {1'b0, means[0]}, 1'b0});
    assign step         = measured_up ? carried_next - after : after - carried_next;
    assign error        = step - $signed({4'd0, measured_table, 6'd0});
    assign error_codes  = 14'((error + 20'sd32) >>> 6);
    assign learned      = (error_codes > 14'sd255) ? 9'sd255
                        : (error_codes < -14'sd255) ? -9'sd255 : error_codes[8:0];
    assign learn_ready  = waiting && block_done && clean_now && returned && after_ready;

    // -----------------------------------------------------------------------
    // Learned corrections to the table, by band pair
    // -----------------------------------------------------------------------
    localparam int SLOT_BITS = $clog2(ENTRIES);

    logic                 entry_valid [ENTRIES];
    logic [5:0]           entry_pair [ENTRIES];
    logic signed [8:0]    entry_step [ENTRIES];
    logic [SLOT_BITS-1:0] next_slot;
    logic [SLOT_BITS-1:0] write_slot;
    logic                 write_match;

    always_comb begin
        correction_up   = 9'sd0;
        correction_down = 9'sd0;
        known_up        = 1'b0;
        known_down      = 1'b0;
        write_slot      = next_slot;
        write_match     = 1'b0;
        for (int k = 0; k < ENTRIES; k++) begin
            if (entry_valid[k] && entry_pair[k] == band) begin
                correction_up = entry_step[k];
                known_up      = 1'b1;
            end
            if (entry_valid[k] && band != 6'd0 && entry_pair[k] == band - 6'd1) begin
                correction_down = entry_step[k];
                known_down      = 1'b1;
            end
            if (entry_valid[k] && entry_pair[k] == measured_pair) begin
                write_slot  = SLOT_BITS'(k);
                write_match = 1'b1;
            end
        end
    end

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_cycle    <= 6'd0;
            block_sum      <= 20'd0;
            block_clean    <= 1'b0;
            clean_blocks   <= 3'd0;
            waiting        <= 1'b0;
            returned       <= 1'b0;
            after_ready    <= 1'b0;
            blocks         <= 5'd0;
            measured_up    <= 1'b0;
            measured_pair  <= 6'd0;
            measured_table <= 10'd0;
            carried        <= 20'sd0;
            slope          <= 17'sd0;
            next_slot      <= '0;
            for (int k = 0; k < 4; k++)
                means[k] <= 14'd0;
            for (int k = 0; k < ENTRIES; k++) begin
                entry_valid[k] <= 1'b0;
                entry_pair[k]  <= 6'd0;
                entry_step[k]  <= 9'sd0;
            end
        end else begin
            // blocks
            if (!tracking) begin
                block_cycle  <= 6'd0;
                block_sum    <= 20'd0;
                block_clean  <= 1'b1;
                clean_blocks <= 3'd0;
            end else if (block_done) begin
                block_cycle <= 6'd0;
                block_sum   <= 20'd0;
                block_clean <= 1'b1;
                means[0]    <= mean_now;
                for (int k = 1; k < 4; k++)
                    means[k] <= means[k - 1];
                if (!clean_now)
                    clean_blocks <= 3'd0;
                else if (clean_blocks != 3'd4)
                    clean_blocks <= clean_blocks + 3'd1;
            end else begin
                block_cycle <= block_cycle + 6'd1;
                block_sum   <= block_total;
                block_clean <= clean_now;
            end

            // measurement
            if (move) begin
                waiting        <= block_clean && !raised && clean_blocks == 3'd4;
                returned       <= 1'b0;
                after_ready    <= 1'b0;
                blocks         <= 5'd0;
                measured_up    <= move_up;
                measured_pair  <= move_up ? band : band - 6'd1;
                measured_table <= table_codes;
                carried        <= $signed({4'd0, {1'b0, means[0]} + {1'b0, means[1]}, 1'b0});
                slope          <= $signed({2'b00, {1'b0, means[0]} + {1'b0, means[1]}})
                                - $signed({2'b00, {1'b0, means[2]} + {1'b0, means[3]}});
            end else if (waiting) begin
                if (!tracking)
                    waiting <= 1'b0;
                returned <= !raised;
                if (block_done) begin
                    if (blocks == 5'(MOST_BLOCKS))
                        waiting <= 1'b0;
                    blocks      <= blocks + 5'd1;
                    carried     <= carried_next;
                    after_ready <= clean_now && returned;
                end
                if (learn_ready) begin
                    waiting                 <= 1'b0;
                    entry_valid[write_slot] <= 1'b1;
                    entry_pair[write_slot]  <= measured_pair;
                    entry_step[write_slot]  <= learned;
                    if (!write_match)
                        next_slot <= next_slot + 1'b1;
                end
            end
        end
    end

endmodule
