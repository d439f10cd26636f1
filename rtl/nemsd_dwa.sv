// DWA pointer and decision register
`timescale 1ns/1ps

module nemsd_dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] code
);

    logic [7:0]  decision;
    logic        running;
    logic [2:0]  pointer;
    logic [3:0]  count;
    logic [3:0]  therm_count;
    logic [15:0] window;

    // Count ones, which absorbs bubbles
    function automatic logic [3:0] ones(input logic [7:0] bits);
        ones = '0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(bits[i]);
    endfunction

    // Capture the comparator decisions
    // These flops have no reset. While RST_N is low the decisions bypass them.
    always_ff @(posedge clk)
        decision <= therm;

    // Mark the first capture after reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            running <= 1'b0;
        else
            running <= 1'b1;

    // Advance pointer by the count of the previous cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            pointer <= '0;
        else if (running)
            pointer <= pointer + count[2:0];

    // Select count units from the pointer, wrapping at 8
    assign count = ones(decision);
    assign window = (16'h00ff >> (4'd8 - count)) << pointer;

    // Pass the comparators through until the first capture
    assign therm_count = ones(therm);
    assign sel = (rst_n && running) ? window[7:0] | window[15:8] : therm;
    assign code = (rst_n && running) ? count : therm_count;

endmodule
