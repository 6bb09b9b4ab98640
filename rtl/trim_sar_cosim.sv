// Single-vector wrapper of trim_sar for the ngspice d_cosim code model
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [5:0] din,
    output logic [6:0] dout
);

    // din = {load, scan_in, cmp, test, rst_n, clk}, dout = {done, scan_out, code}
    trim_sar sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .test     (din[2]),
        .cmp      (din[3]),
        .scan_in  (din[4]),
        .load     (din[5]),
        .code     (dout[4:0]),
        .scan_out (dout[5]),
        .done     (dout[6])
    );

endmodule
