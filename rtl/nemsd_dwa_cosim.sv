// DWA wrapper for d_cosim
`timescale 1ns/1ps

module nemsd_dwa_cosim (
    input  logic [22:0] din,
    output logic [11:0] dout
);

    // Ports are single vectors because d_cosim maps them by order. The read-back levels of
    // CODE and SEL after the output buffers sit in din[11:0], in the order of dout, and din[22]
    // is high while VDDD is within 5 % of its nominal level.
    logic        supply_good;
    logic        clk;
    logic        rst_n;
    logic [11:0] driven;
    logic [11:0] level;
    logic [11:0] flip = '0;
    logic        repeated;
    integer      log;

    assign supply_good = din[22];
    assign rst_n = din[21];
    assign clk = din[20];
    assign level = din[11:0];

    nemsd_dwa dwa (
        .clk(clk),
        .rst_n(rst_n),
        .therm(din[19:12]),
        .sel(driven[7:0]),
        .code(driven[11:8])
    );

    assign dout = driven ^ flip;

    // d_cosim cannot take back an output change that it posted in a time step which ngspice then
    // rejects, and the analog node keeps its old level until the logic changes that bit again. The
    // buffered levels are therefore read back 6 ns after each clock rise, and again at 12 ns if a bit
    // was stale, both ahead of the earliest P2D rise (20 ns). A stale bit is driven to its complement
    // and back 2 ns later, because d_cosim drops a change that follows another within its 1 ns delay.
    // The checks wait only on clock edges, since a wrapper that polled every 0.5 ns drew time
    // reversal errors from the Icarus shim.

    // Open the list of re-issued bits
    initial begin
        log = $fopen("dwa_reissue.txt", "w");
        $fdisplay(log, "time_ns bit level");
        $fflush(log);
    end

    // Re-issue every output bit whose buffered level differs
    task automatic reissue(output logic found);
        logic [11:0] stale;

        stale = '0;
        for (int i = 0; i < 12; i++)
            if ((level[i] ^ driven[i]) === 1'b1) begin
                stale[i] = 1'b1;
                if (i < 8)
                    $fdisplay(log, "%0.3f SEL%0d %0d", $realtime, i, driven[i]);
                else
                    $fdisplay(log, "%0.3f CODE%0d %0d", $realtime, i - 8, driven[i]);
            end
        found = |stale;
        if (found) begin
            $fflush(log);
            flip = stale;
            #2 flip = '0;
        end
    endtask

    // Check twice after each clock edge once VDDD is up
    always @(posedge clk)
        if (supply_good === 1'b1) begin
            #6 reissue(repeated);
            if (repeated)
                #4 reissue(repeated);
        end

endmodule
