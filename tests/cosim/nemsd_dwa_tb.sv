// DWA logic testbench
`timescale 1ns/1ps

module nemsd_dwa_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] therm = 8'ha5;
    logic [7:0] sel;
    logic [3:0] code;

    // Cycles after reset, with bubbles in some
    localparam int CYCLES = 11;
    localparam logic [8 * CYCLES - 1:0] PATTERN = {8'h60, 8'h3f, 8'h0b, 8'h2b, 8'h01, 8'h7f, 8'h03, 8'hff, 8'h00, 8'h1f, 8'h07};

    nemsd_dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code));

    always #5 clk = ~clk;

    // Report every unknown output once reset is asserted
    initial begin
        #1.5;
        forever begin
            if ($isunknown(sel) || $isunknown(code))
                $display("unknown %0.1f sel=%b code=%b", $realtime, sel, code);
            #0.5;
        end
    end

    // Print one line a check
    task automatic report(input string label);
        $display("sample %s %02h %02h %0d", label, therm, sel, code);
    endtask

    initial begin
        // Assert reset before the first clock edge
        #1 rst_n = 1'b0;
        #1 report("reset");

        // Change the decisions during reset, once without a clock edge
        #1 therm = 8'h3c;
        #1 report("reset");
        @(negedge clk) therm = 8'hff;
        #1 report("reset");
        @(posedge clk) #1 report("reset");
        @(negedge clk) therm = 8'h0e;
        @(posedge clk) #1 report("reset");

        // Release reset mid-cycle and check the outputs before the first capture
        @(negedge clk) therm = PATTERN[7:0];
        #1 rst_n = 1'b1;
        #1 report("release");
        therm = 8'h81;
        #1 report("release");
        therm = PATTERN[7:0];

        // Capture one pattern a cycle and change the decisions after each edge
        for (int n = 0; n < CYCLES; n++) begin
            @(posedge clk) #1 report($sformatf("cycle%0d", n));
            therm = 8'h5a;
            #1 report($sformatf("hold%0d", n));
            @(negedge clk) therm = (n + 1 < CYCLES) ? PATTERN[8 * (n + 1) +: 8] : 8'h00;
        end

        // Assert reset again mid-cycle
        #1 rst_n = 1'b0;
        therm = 8'h18;
        #1 report("again");
        $finish;
    end

endmodule
