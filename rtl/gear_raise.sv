// ===========================================================================
// gear_raise.sv   raised gear for slews in tracking
// ===========================================================================
`timescale 1ps/1fs

module gear_raise #(
    parameter int RAISE_RUN     = 72,
    parameter int RAMP_RUN      = 8,
    parameter int QUIET_RUN     = 6,
    parameter int RETURN_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        locked,
    input  logic        lock_entry,
    input  logic        move,
    input  logic        decision_valid,
    input  logic        decision,
    input  logic [7:0]  run_length,
    input  logic        outside_load,
    input  logic [21:0] outside_value,
    input  logic [21:0] integrator,
    input  logic signed [23:0] applied,
    output logic        raised,
    output logic        load,
    output logic [21:0] load_value,
    output logic [7:0]  raises,
    output logic [7:0]  longest
);

    // -----------------------------------------------------------------------
    // Ramp of the present run
    // -----------------------------------------------------------------------
    // ramp_start holds the integrator where the present run of equal
    // decisions began, or where a load of the filter put it. A frequency
    // step slewed off by a linear ramp crosses balance again when the
    // integrator has gone twice the step, so the midpoint of the ramp is the
    // step itself.
    logic        last_decision;
    logic        change;
    logic [21:0] ramp_start;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] ramp_sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [21:0] midpoint;
    logic        midpoint_load;

    assign change        = decision_valid && run_length != 8'd0 && decision != last_decision;
    assign ramp_sum      = {1'b0, ramp_start} + {1'b0, integrator};
    assign midpoint      = ramp_sum[22:1];
    assign midpoint_load = raised && change && run_length >= 8'(RAMP_RUN) && !outside_load;

    // -----------------------------------------------------------------------
    // Return after alternating decisions
    // -----------------------------------------------------------------------
    // The mean of the applied code over the quiet cycles, proportional steps
    // included, is loaded on the way back, as at the gear shifts. The
    // integrator's mean alone is off by the share of the middle gear's
    // proportional step that uneven decisions leave, about a fine LSB, which
    // the tracking gear slews off only through another raise.
    localparam logic signed [29:0] TOP = 30'sh3fffff;

    logic [6:0]         quiet_cycles;
    logic signed [29:0] quiet_sum;
    logic signed [29:0] quiet_total;
    logic signed [29:0] quiet_mean;
    logic               quiet;
    logic               return_now;
    logic [21:0]        return_value;

    assign quiet        = run_length <= 8'(QUIET_RUN);
    assign quiet_total  = quiet_sum + 30'(applied);
    assign quiet_mean   = quiet_total >>> $clog2(RETURN_CYCLES);
    assign return_value = (quiet_mean < 0) ? 22'd0 : (quiet_mean > TOP) ? TOP[21:0]
                                                   : quiet_mean[21:0];
    assign return_now   = raised && decision_valid && quiet && !outside_load && !midpoint_load
                          && quiet_cycles == 7'(RETURN_CYCLES - 1);

    assign load       = midpoint_load || return_now;
    assign load_value = midpoint_load ? midpoint : return_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_decision <= 1'b0;
            ramp_start    <= 22'h200000;
            raised        <= 1'b0;
            quiet_cycles  <= 7'd0;
            quiet_sum     <= 30'sd0;
            raises        <= 8'd0;
            longest       <= 8'd0;
        end else begin
            if (decision_valid)
                last_decision <= decision;

            if (outside_load)
                ramp_start <= outside_value;
            else if (midpoint_load)
                ramp_start <= midpoint;
            else if (change || (tracking && locked && !raised && run_length >= 8'(RAISE_RUN)))
                ramp_start <= integrator;

            // raise and return
            if (!tracking) begin
                raised <= 1'b0;
            end else if (move || (locked && !raised && run_length >= 8'(RAISE_RUN))) begin
                raised <= 1'b1;
                if (raises != 8'd255)
                    raises <= raises + 8'd1;
            end else if (return_now) begin
                raised <= 1'b0;
            end

            if (!raised || outside_load || midpoint_load || (decision_valid && !quiet)) begin
                quiet_cycles <= 7'd0;
                quiet_sum    <= 30'sd0;
            end else if (decision_valid) begin
                quiet_cycles <= quiet_cycles + 7'd1;
                quiet_sum    <= quiet_total;
            end

            // records since lock
            if (lock_entry) begin
                raises  <= 8'd0;
                longest <= 8'd0;
            end else if (locked && run_length > longest) begin
                longest <= run_length;
            end
        end
    end

endmodule
