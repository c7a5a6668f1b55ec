// ===========================================================================
// loop_top.sv   co-simulated loop logic with run presets
// ===========================================================================
`timescale 1ps/1fs

module loop_top #(
    parameter logic [7:0]  CONTROL_RESET    = 8'b00110001,
    parameter logic [4:0]  DIVIDE_RESET     = 5'd24,
    parameter logic [5:0]  BAND_RESET       = 6'd32,
    parameter logic [21:0] INTEGRATOR_RESET = 22'h200000,
    parameter logic        CELL_RESET       = 1'b0,
    parameter logic [11:0] SIGMA_RESET      = 12'd0
) (
    input  logic [4:0]  in_vector,
    output logic [28:0] out_vector
);

    logic        clk, rst_n, fb, early, late;
    logic        reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_data;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [3:0]  prop;
    logic [3:0]  p;
    logic        restart, en_req, regen_req, lock, cal_fail;
    logic        decision, decision_valid, track, lol_event, raised;
    logic [3:0]  state;
    logic [21:0] integrator;

    assign {clk, rst_n, fb, early, late} = in_vector;
    assign out_vector = {band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail};

    // Register port idle
    assign reg_write   = 1'b0;
    assign reg_address = 4'd0;
    assign reg_data    = 16'd0;

    pll_logic #(
        .CONTROL_RESET    (CONTROL_RESET),
        .DIVIDE_RESET     (DIVIDE_RESET),
        .BAND_RESET       (BAND_RESET),
        .INTEGRATOR_RESET (INTEGRATOR_RESET),
        .CELL_RESET       (CELL_RESET),
        .SIGMA_RESET      (SIGMA_RESET)
    ) logic_top (.*);

    // Per-cycle log
    int  cycle = 0;
    real ref_time = 0.0;
    real fb_time = 0.0;
    int  log_file;

    initial begin
        log_file = $fopen("loop_cycles.txt", "w");
        $fwrite(log_file, "cycle ref_ns ref_ps fb_ps offset_ps late early band fine prop integrator sigma state lock cal_fail lol raised\n");
    end

    always @(posedge clk) cycle <= cycle + 1;
    always @(posedge clk) ref_time = $realtime;
    always @(posedge fb) fb_time = $realtime;

    // The line is written 1 ps after the falling edge, so that it holds the
    // decision registered on that edge.
    always @(negedge clk) if (cycle > 0) begin
        #1;
        $fwrite(log_file, "%0d %.6f %.4f %.4f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                cycle, ref_time * 1e-3, ref_time, fb_time, fb_time - ref_time, late, early, band,
                fine, prop, integrator, logic_top.loop_filter.sigma, state, lock, cal_fail,
                lol_event, raised);
        $fflush(log_file);
    end

endmodule
