// the logic of eight columns in one model, because ngspice's Verilator shim keeps
// per-library state and crashes with a second instance in one run. vlnggen orders
// the ports as it likes and handles ports of 32 bits at most, so the deck takes
// their order from the shim's generated headers
module isabo_cal_slice_cosim (
    input  logic [4:0] din0,
    input  logic [4:0] din1,
    input  logic [4:0] din2,
    input  logic [4:0] din3,
    input  logic [4:0] din4,
    input  logic [4:0] din5,
    input  logic [4:0] din6,
    input  logic [4:0] din7,
    output logic [9:0] dout0,
    output logic [9:0] dout1,
    output logic [9:0] dout2,
    output logic [9:0] dout3,
    output logic [9:0] dout4,
    output logic [9:0] dout5,
    output logic [9:0] dout6,
    output logic [9:0] dout7
);

    isabo_cal_cosim column0 (.din (din0), .dout (dout0));
    isabo_cal_cosim column1 (.din (din1), .dout (dout1));
    isabo_cal_cosim column2 (.din (din2), .dout (dout2));
    isabo_cal_cosim column3 (.din (din3), .dout (dout3));
    isabo_cal_cosim column4 (.din (din4), .dout (dout4));
    isabo_cal_cosim column5 (.din (din5), .dout (dout5));
    isabo_cal_cosim column6 (.din (din6), .dout (dout6));
    isabo_cal_cosim column7 (.din (din7), .dout (dout7));

endmodule
