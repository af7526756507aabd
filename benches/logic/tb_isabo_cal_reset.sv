`timescale 1ns / 1ps

module tb_isabo_cal_reset;

    localparam int TOGGLES = 80;
    localparam int CLOCKS = 4;

    logic CLK = 1'bx;
    logic RST_N = 1'bx;
    logic COMP = 1'bx;
    logic enable_on = 1'bx;
    logic enable_off = 1'bx;

    wire [9:0] calibrating;
    wire [9:0] disabled;

    // one instance calibrates after release, the other is left with CAL_EN low
    isabo_cal on (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (enable_on),
        .COMP    (COMP),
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
        .TRIM    (disabled[9:5]),
        .H       (disabled[4]),
        .TRIM_ON (disabled[3]),
        .SWAP    (disabled[2]),
        .COMP_EN (disabled[1]),
        .DONE    (disabled[0])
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
            #250;
        end

        // inputs defined, then release away from any clock edge
        CLK = 1'b1;
        enable_on = 1'b1;
        enable_off = 1'b0;
        COMP = 1'b0;
        #2300 RST_N = 1'b1;
        #1 sample(0);

        // PH1 as the clock, the comparator alternating each line
        #7599;
        for (int line = 1; line <= CLOCKS; line++) begin
            CLK = 1'b0;
            #100 sample(line);
            COMP = line % 2;
            #10000 CLK = 1'b1;
            #9900;
        end
        $display("finish");
        $finish(0);
    end

endmodule
