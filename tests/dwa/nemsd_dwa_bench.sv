// DWA sequence testbench
`timescale 1ns/1ps

module nemsd_dwa_bench;

    localparam real PERIOD = 390.625;
    localparam int DEPTH = 4096;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  therm;
    logic [7:0]  sel;
    logic [3:0]  code;
    logic [8:0]  stimulus [0:DEPTH - 1];
    logic [15:0] expected [0:DEPTH - 1];
    logic [15:0] found;
    string       stimulus_file;
    string       expected_file;
    int          cycles;
    int          mismatches = 0;

    nemsd_dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // Read the stimulus and the model's rows
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
                || !$value$plusargs("cycles=%d", cycles) || cycles < 1 || cycles > DEPTH)
            $fatal(1, "nemsd_dwa_bench: +stimulus, +expected and +cycles (1 to %0d) are required", DEPTH);
        $readmemh(stimulus_file, stimulus, 0, cycles - 1);
        $readmemh(expected_file, expected, 0, cycles - 1);
        $display("nemsd_dwa_bench: %0d cycles from %s", cycles, stimulus_file);

        // Apply each cycle at the falling edge and check it after the capture
        for (int n = 0; n < cycles; n++) begin
            {rst_n, therm} = stimulus[n];
            @(posedge clk) #1;
            found = {sel, code, 1'b0, dut.pointer};
            if (found !== expected[n]) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("mismatch cycle %0d: sel %b code %0d pointer %0d, model sel %b code %0d pointer %0d",
                             n, sel, code, dut.pointer, expected[n][15:8], expected[n][7:4], expected[n][3:0]);
            end
            if ((n + 1) % 50 == 0)
                $display("nemsd_dwa_bench: %0d cycles checked, %0d mismatches", n + 1, mismatches);
            @(negedge clk);
        end

        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
