// ===========================================================================
// fb_counter.sv   Gray FB edge counter and synchroniser
// ===========================================================================
`timescale 1ps/1fs

module fb_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    output logic [7:0] count
);

    // -----------------------------------------------------------------------
    // FB domain
    // -----------------------------------------------------------------------
    function automatic logic [7:0] to_binary(input logic [7:0] code);
        logic [7:0] value;
        value[7] = code[7];
        for (int i = 6; i >= 0; i--)
            value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    logic [7:0] gray;
    logic [7:0] gray_binary;

    assign gray_binary = to_binary(gray);

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            gray <= 8'd0;
        else
            gray <= (gray_binary + 8'd1) ^ ((gray_binary + 8'd1) >> 1);
    end

    // -----------------------------------------------------------------------
    // Synchroniser
    // -----------------------------------------------------------------------
    // The first stage samples on the falling REF edge. In lock, FB edges sit
    // on rising REF edges, so this keeps the sample half a period clear of
    // the counter's transition.
    logic [7:0] stage_one;
    logic [7:0] stage_two;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            stage_one <= 8'd0;
        else
            stage_one <= gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stage_two <= 8'd0;
        else
            stage_two <= stage_one;
    end

    assign count = to_binary(stage_two);

endmodule
