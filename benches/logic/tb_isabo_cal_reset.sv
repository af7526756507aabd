`timescale 1ns / 1ps

module tb_isabo_cal_reset;

    localparam int TOGGLES = 80;
    localparam int CLOCKS = 4;

    logic CLK = 1'bx;
    logic RST_N = 1'bx;
    logic COMP = 1'bx;
    logic enable_on = 1'bx;
    logic enable_off = 1'bx;
    logic standby_low = 1'bx;
    logic standby_high = 1'bx;
    logic standby_late = 1'bx;

    wire [9:0] calibrating;
    wire [9:0] disabled;
    wire [9:0] waiting;
    wire [9:0] resumed;

    // one instance calibrates after release, one is left with CAL_EN low, one
    // stays in standby and one leaves standby two lines after release
    isabo_cal on (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (enable_on),
        .COMP    (COMP),
        .STBY    (standby_low),
        .TRIM    (calibrating[9:5]),
        .H       (calibrating[4]),
        .TRIM_ON (calibrating[3]),
        .SWAP    (calibrating[2]),
        .COMP_EN (calibrating[1]),
        .DONE    (calibrating[0])
    );

    isabo_cal off (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (enable_off),
        .COMP    (COMP),
        .STBY    (standby_low),
        .TRIM    (disabled[9:5]),
        .H       (disabled[4]),
        .TRIM_ON (disabled[3]),
        .SWAP    (disabled[2]),
        .COMP_EN (disabled[1]),
        .DONE    (disabled[0])
    );

    isabo_cal standby (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (enable_on),
        .COMP    (COMP),
        .STBY    (standby_high),
        .TRIM    (waiting[9:5]),
        .H       (waiting[4]),
        .TRIM_ON (waiting[3]),
        .SWAP    (waiting[2]),
        .COMP_EN (waiting[1]),
        .DONE    (waiting[0])
    );

    isabo_cal released (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (enable_on),
        .COMP    (COMP),
        .STBY    (standby_late),
        .TRIM    (resumed[9:5]),
        .H       (resumed[4]),
        .TRIM_ON (resumed[3]),
        .SWAP    (resumed[2]),
        .COMP_EN (resumed[1]),
        .DONE    (resumed[0])
    );

    function automatic logic pick(int number);
        case (number % 4)
            0: return 1'bx;
            1: return 1'b0;
            2: return 1'b1;
            default: return 1'bz;
        endcase
    endfunction

    task automatic sample(int number);
        $display("sample %0d on %b", number, calibrating);
        $display("sample %0d off %b", number, disabled);
        $display("sample %0d standby %b", number, waiting);
        $display("sample %0d released %b", number, resumed);
    endtask

    initial begin
        // inputs unknown and moving, reset unknown and then asserted
        for (int step = 0; step < TOGGLES; step++) begin
            if (step == 6)
                RST_N = 1'b0;
            CLK = pick(step);
            enable_on = pick(3 * step + 1);
            enable_off = pick(5 * step + 2);
            COMP = pick(7 * step + 3);
            standby_low = pick(11 * step + 1);
            standby_high = pick(13 * step + 2);
            standby_late = pick(17 * step + 3);
            #250;
        end

        // inputs defined, then release away from any clock edge
        CLK = 1'b1;
        enable_on = 1'b1;
        enable_off = 1'b0;
        COMP = 1'b0;
        standby_low = 1'b0;
        standby_high = 1'b1;
        standby_late = 1'b1;
        #2300 RST_N = 1'b1;
        #1 sample(0);

        // PH1 as the clock, the comparator alternating each line
        #7599;
        for (int line = 1; line <= CLOCKS; line++) begin
            CLK = 1'b0;
            #100 sample(line);
            COMP = line % 2;
            if (line == 2)
                standby_late = 1'b0;
            #10000 CLK = 1'b1;
            #9900;
        end
        $display("finish");
        $finish(0);
    end

endmodule
