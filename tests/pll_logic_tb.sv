// ===========================================================================
// pll_logic_tb.sv   self-checking testbench of the loop logic
// ===========================================================================
`timescale 1ps/1fs

module pll_logic_tb;

    // -----------------------------------------------------------------------
    // Case selection
    // -----------------------------------------------------------------------
    // TARGET_SCALE moves every DCO frequency, so that a scale far from 1
    // leaves no code that reaches N x 250 MHz.
    parameter int  CASE         = 0;
    parameter real TARGET_SCALE = 1.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb = 1'b0;
    logic        early, late;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd0;
    logic [15:0] reg_data = 16'd0;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [8:0]  fine;
    logic        prop;
    logic [3:0]  p;
    logic        restart, en_req, regen_req, lock, cal_fail;
    logic        decision, decision_valid, track, lol_event;
    logic [3:0]  state;
    logic [16:0] integrator;

    int failures = 0;
    int checks = 0;
    logic open_loop = 1'b1;
    logic forced_late = 1'b0;

    pll_logic dut (.*);

    always #2000 clk = ~clk;

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write   = 1'b1;
        reg_address = address;
        reg_data    = data;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Behavioural DCO, divider and detector
    // -----------------------------------------------------------------------
    real dco_period;
    logic dco = 1'b0;
    int divide_count = 0;
    logic sampled = 1'b0;

    always @* begin
        dco_period = 1.0 / (6.0e9 + (real'(band) - 32.0) * 105e6)
                   - (1.0e6 * (real'(fine) - 256.0) + 0.25e6 * real'(prop)) / 36.0e18;
        dco_period = dco_period * 1e12 / TARGET_SCALE;
    end

    // The half period is held above 10 ps, so that unknown codes before
    // reset cannot stall time.
    always begin
        #((dco_period > 20.0 ? dco_period : 20.0) / 2.0) dco = ~dco;
    end

    always @(posedge dco or posedge restart) begin
        if (restart) begin
            divide_count <= 0;
            fb           <= 1'b0;
        end else begin
            divide_count <= (divide_count + 1 >= 16 + p) ? 0 : divide_count + 1;
            fb           <= (divide_count + 1 < (16 + p) / 2) || (divide_count + 1 >= 16 + p);
        end
    end

    always @(posedge fb) sampled <= clk;

    assign late  = open_loop ? forced_late : sampled;
    assign early = ~late;

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    int  start_integrator;
    real fine_sum;
    time lock_time;

    initial begin
        #10 rst_n = 1'b0;
        #90 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        if (CASE == 0) begin
            // Reset state
            check(!$isunknown({band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail}),
                  "no unknown output after reset");

            // Divide ratio writes
            write_register(4'd0, 16'h0000);
            write_register(4'd1, 16'd27);
            check(p == 4'd8 && reg_read_data == 16'd24, "N = 27 rejected");
            reg_address = 4'd6;
            #1 check(reg_read_data[2], "N = 27 flagged");
            write_register(4'd1, 16'd20);
            check(p == 4'd4, "N = 20 gives p = 4");
            reg_address = 4'd6;
            #1 check(!reg_read_data[2], "flag cleared by a legal N");

            // Preset into tracking gear
            write_register(4'd2, 16'd40);
            write_register(4'd3, 16'd300);
            write_register(4'd4, 16'h0040);
            write_register(4'd0, 16'h004f);
            wait (track);
            #1 check(band == 6'd40, "preset band in tracking gear");
            check(integrator == 17'd76864, "preset integrator and fraction");

            // Latency and tracking step
            @(posedge clk) #100 forced_late = 1'b1;
            start_integrator = integrator;
            @(posedge clk) #1;
            check(prop == 1'b1, "late decision sets the cell at the next rising edge");
            check(integrator == start_integrator + 4, "tracking integral step");
            #100 forced_late = 1'b0;
            @(posedge clk) #1;
            check(prop == 1'b0, "early decision clears the cell");

            // Sigma-delta average with alternating decisions
            fine_sum = 0.0;
            for (int i = 0; i < 256; i++) begin
                @(posedge clk) #100 forced_late = ~forced_late;
                fine_sum += real'(fine);
            end
            check(fine_sum / 256.0 > 300.15 && fine_sum / 256.0 < 300.35,
                  "fine code averages the fraction");

            // Acquisition gear up to a repeated rail
            write_register(4'd0, 16'h004b);
            wait (state == 4'd5);
            @(posedge clk) #100 forced_late = 1'b1;
            start_integrator = integrator;
            @(posedge clk) #1;
            check(integrator == start_integrator + 128, "acquisition integral step");
            check(fine == integrator[16:8] + 9'd4 || fine == integrator[16:8] + 9'd5,
                  "acquisition proportional step");
            wait (restart);
            #1 check(band == 6'd41, "rail steps the band up");
            wait (cal_fail);
            #1 check(integrator == 17'h1ffff && fine == 9'd511 && !en_req,
                     "repeated rail ends in cal_fail at the clamp");

            $display("case 0: %0d passed, %0d failed", checks - failures, failures);
        end else begin
            // Cold start around the behavioural loop
            open_loop = 1'b0;
            write_register(4'd1, 16'd26);
            write_register(4'd0, 16'h0059);
            for (int i = 0; i < 1500 && !lock && !cal_fail; i++)
                @(posedge clk) #1;
            lock_time = $time;
            if (CASE == 1) begin
                check(lock && !cal_fail && en_req, "cold start locks with the gate open");
                check(lock_time < 4000000 + 100, "lock within 4 us");
                repeat (200) @(posedge clk);
                check(lock && !lol_event, "lock holds for 200 cycles");
            end else begin
                check(cal_fail && !lock && !en_req, "unreachable target ends in cal_fail");
            end
            $display("case %0d: band %0d fine %0d lock at %0t", CASE, band, fine, lock_time);
            $display("case %0d: %0d passed, %0d failed", CASE, checks - failures, failures);
        end
        $finish;
    end

endmodule
