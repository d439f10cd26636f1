// DWA pointer and code register
`timescale 1ns/1ps

module nemsd_dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] code
);

    logic [3:0] count;
    logic [2:0] pointer;
    logic [15:0] window;

    // Count ones, which absorbs bubbles
    always_comb begin
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + 4'(therm[i]);
    end

    // Select count units from the pointer, wrapping at 8
    assign window = (16'h00ff >> (4'd8 - count)) << pointer;
    assign sel = window[7:0] | window[15:8];

    // Advance pointer and register code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= '0;
            code <= '0;
        end else begin
            pointer <= pointer + count[2:0];
            code <= count;
        end
    end

endmodule
