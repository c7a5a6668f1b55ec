// ===========================================================================
// reset_tb.sv   unknown outputs of the loop logic after reset
// ===========================================================================
`timescale 1ps/1fs

module reset_tb;

    localparam int PARTS   = 3;
    localparam int OUTPUTS = 16;
    localparam int CYCLES  = 48;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd0;
    logic [15:0] reg_data = 16'd0;

    // -----------------------------------------------------------------------
    // Parts: cold start, preset start, preset into tracking with the cell on
    // -----------------------------------------------------------------------
    logic [15:0] reg_read_data [PARTS];
    logic [5:0]  band [PARTS];
    logic [9:0]  fine [PARTS];
    logic [3:0]  prop [PARTS];
    logic [3:0]  p [PARTS];
    logic        restart [PARTS];
    logic        en_req [PARTS];
    logic        regen_req [PARTS];
    logic        lock [PARTS];
    logic        cal_fail [PARTS];
    logic        decision [PARTS];
    logic        decision_valid [PARTS];
    logic        track [PARTS];
    logic        lol_event [PARTS];
    logic [3:0]  state [PARTS];
    logic [21:0] integrator [PARTS];

    pll_logic cold (
        .clk (clk), .rst_n (rst_n), .fb (fb), .early (early), .late (late),
        .reg_write (reg_write), .reg_address (reg_address), .reg_data (reg_data),
        .reg_read_data (reg_read_data[0]), .band (band[0]), .fine (fine[0]), .prop (prop[0]),
        .p (p[0]), .restart (restart[0]), .en_req (en_req[0]), .regen_req (regen_req[0]),
        .lock (lock[0]), .cal_fail (cal_fail[0]), .decision (decision[0]),
        .decision_valid (decision_valid[0]), .track (track[0]), .lol_event (lol_event[0]),
        .state (state[0]), .integrator (integrator[0])
    );

    pll_logic #(
        .CONTROL_RESET    (6'b111011),
        .DIVIDE_RESET     (5'd20),
        .BAND_RESET       (6'd12),
        .INTEGRATOR_RESET (22'd2240000),
        .CELL_RESET       (1'b0)
    ) preset (
        .clk (clk), .rst_n (rst_n), .fb (fb), .early (early), .late (late),
        .reg_write (reg_write), .reg_address (reg_address), .reg_data (reg_data),
        .reg_read_data (reg_read_data[1]), .band (band[1]), .fine (fine[1]), .prop (prop[1]),
        .p (p[1]), .restart (restart[1]), .en_req (en_req[1]), .regen_req (regen_req[1]),
        .lock (lock[1]), .cal_fail (cal_fail[1]), .decision (decision[1]),
        .decision_valid (decision_valid[1]), .track (track[1]), .lol_event (lol_event[1]),
        .state (state[1]), .integrator (integrator[1])
    );

    pll_logic #(
        .CONTROL_RESET    (6'b111111),
        .DIVIDE_RESET     (5'd26),
        .BAND_RESET       (6'd49),
        .INTEGRATOR_RESET (22'd2364224),
        .CELL_RESET       (1'b1)
    ) tracking (
        .clk (clk), .rst_n (rst_n), .fb (fb), .early (early), .late (late),
        .reg_write (reg_write), .reg_address (reg_address), .reg_data (reg_data),
        .reg_read_data (reg_read_data[2]), .band (band[2]), .fine (fine[2]), .prop (prop[2]),
        .p (p[2]), .restart (restart[2]), .en_req (en_req[2]), .regen_req (regen_req[2]),
        .lock (lock[2]), .cal_fail (cal_fail[2]), .decision (decision[2]),
        .decision_valid (decision_valid[2]), .track (track[2]), .lol_event (lol_event[2]),
        .state (state[2]), .integrator (integrator[2])
    );

    // -----------------------------------------------------------------------
    // Check of every output of every part
    // -----------------------------------------------------------------------
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    task automatic check(input string when);
        for (int part = 0; part < PARTS; part++) begin
            logic [OUTPUTS-1:0] found;
            found = {$isunknown(reg_read_data[part]), $isunknown(band[part]), $isunknown(fine[part]),
                     $isunknown(prop[part]), $isunknown(p[part]), $isunknown(restart[part]),
                     $isunknown(en_req[part]), $isunknown(regen_req[part]), $isunknown(lock[part]),
                     $isunknown(cal_fail[part]), $isunknown(decision[part]),
                     $isunknown(decision_valid[part]), $isunknown(track[part]),
                     $isunknown(lol_event[part]), $isunknown(state[part]), $isunknown(integrator[part])};
            if (found != '0)
                $display("unknown output %b in part %0d %s at %0t", found, part, when, $time);
            unknown |= found;
        end
        checks++;
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // FB and the detector toggle after reset, so that the counter, the
    // decision registers and the filter all move while they are watched.
    always #2000 clk = ~clk;

    initial begin
        #500 rst_n = 1'b0;
        #10 check("in reset");
        #3000 check("in reset, clock running");
        @(negedge clk) rst_n = 1'b1;
        #10 check("at release");
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #300 fb = 1'b1;
            reg_address = 4'(cycle % 9);
            #200 late = cycle[1];
            early = !cycle[1];
            #500 fb = 1'b0;
            check("after a rising edge");
            @(negedge clk);
            #10 check("after a falling edge");
        end
        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
