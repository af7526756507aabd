// one input and one output vector, because vlnggen reorders separate ports
module isabo_cal_cosim (
    input  logic [4:0] din,
    output logic [9:0] dout
);

    isabo_cal cal (
        .CLK     (din[0]),
        .RST_N   (din[1]),
        .CAL_EN  (din[2]),
        .COMP    (din[3]),
        .STBY    (din[4]),
        .TRIM    (dout[4:0]),
        .H       (dout[5]),
        .TRIM_ON (dout[6]),
        .SWAP    (dout[7]),
        .COMP_EN (dout[8]),
        .DONE    (dout[9])
    );

endmodule
