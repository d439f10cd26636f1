// d_cosim wrapper testbench
`timescale 1ns/1ps

module nemsd_dwa_cosim_tb;

    logic        clk = 1'b0;
    logic        supply_good = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  therm = 8'h00;
    logic [11:0] level = '0;
    logic [11:0] dout;
    logic [11:0] last = '0;
    int          drop [12];

    nemsd_dwa_cosim dut (.din({supply_good, rst_n, clk, therm, level}), .dout(dout));

    always #10 clk = ~clk;

    // Read the outputs back 1.5 ns late and lose the changes that a test asks for
    always @(dout) begin
        for (int i = 0; i < 12; i++)
            if (dout[i] !== last[i]) begin
                if (drop[i] > 0)
                    drop[i]--;
                else
                    level[i] <= #1.5 dout[i];
            end
        last = dout;
        $display("dout %0.1f %03h", $realtime, dout);
    end

    initial begin
        foreach (drop[i])
            drop[i] = 0;

        // Lose the SEL0 change at 2 ns, which the wrapper must leave alone until VDDD is up
        #1 drop[0] = 1;
        #1 therm = 8'h01;
        #10 supply_good = 1'b1;

        // Release reset mid-cycle, capture one unit at 30 ns and two at 50 ns
        #3 rst_n = 1'b1;
        #20 therm = 8'h03;

        // Lose the SEL1 change at 50 ns once, and the CODE0 change with its first re-issue
        #10 drop[1] = 1;
        drop[8] = 3;
        #40 $finish;
    end

endmodule
