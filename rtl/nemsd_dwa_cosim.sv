// DWA wrapper for d_cosim
`timescale 1ns/1ps

module nemsd_dwa_cosim (
    input  logic [9:0]  din,
    output logic [11:0] dout
);

    // Pack ports as single vectors because d_cosim maps them by order
    nemsd_dwa dwa (
        .clk(din[8]),
        .rst_n(din[9]),
        .therm(din[7:0]),
        .sel(dout[7:0]),
        .code(dout[11:8])
    );

endmodule
