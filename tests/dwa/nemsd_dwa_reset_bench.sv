// DWA reset testbench
`timescale 1ns/1ps

module nemsd_dwa_reset_bench;

    localparam real PERIOD = 390.625;
    localparam int DEPTH = 4096;
    localparam int POWER_UP = 12;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  therm;
    logic [7:0]  sel;
    logic [3:0]  code;
    logic [8:0]  stimulus [0:DEPTH - 1];
    string       stimulus_file;
    int          cycles;
    int          checks = 0;
    int          unknown = 0;

    nemsd_dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown output bits once reset has been asserted
    task automatic check(input string where);
        int bits;

        bits = $countbits({sel, code}, 1'bx, 1'bz);
        checks++;
        if (bits > 0) begin
            unknown += bits;
            $display("unknown at %0.3f ns (%s): sel %b code %b", $realtime, where, sel, code);
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("cycles=%d", cycles)
                || cycles <= POWER_UP || cycles > DEPTH)
            $fatal(1, "nemsd_dwa_reset_bench: +stimulus and +cycles (%0d to %0d) are required", POWER_UP + 1, DEPTH);
        $readmemh(stimulus_file, stimulus, 0, cycles - 1);

        // Run from power-up without reset, so every flop starts unknown
        for (int n = 0; n < POWER_UP; n++) begin
            therm = stimulus[n][7:0];
            @(posedge clk);
            @(negedge clk);
        end
        $display("nemsd_dwa_reset_bench: %0d cycles without reset, sel %b code %b", POWER_UP, sel, code);

        // Assert reset between edges and hold it over two captures
        #(PERIOD / 8) rst_n = 1'b0;
        #0.1 check("reset asserted");
        repeat (2) begin
            @(posedge clk) #1 check("capture in reset");
            @(negedge clk) therm = ~therm;
            #1 check("decisions changed in reset");
        end

        // Release reset between edges, then follow the stimulus
        #(PERIOD / 8) rst_n = 1'b1;
        #0.1 check("reset released");
        @(posedge clk) #1 check("first capture");
        for (int n = POWER_UP; n < cycles; n++) begin
            @(negedge clk) {rst_n, therm} = stimulus[n];
            #1 check("inputs applied");
            @(posedge clk) #1 check("capture");
        end

        $display("nemsd_dwa_reset_bench: %0d checks after reset", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
