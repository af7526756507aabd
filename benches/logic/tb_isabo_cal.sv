`timescale 1ps / 1ps

module tb_isabo_cal;

    localparam longint PHASE = 9_900_000;
    localparam longint GAP = 100_000;
    localparam longint LINE = 2 * (PHASE + GAP);
    localparam int DEPTH = 64;
    localparam int UNTRIMMED = 64;

    logic       CLK = 1'b0;
    logic       PH2 = 1'b0;
    logic       RST_N = 1'b1;
    logic       CAL_EN = 1'b1;
    logic       COMP = 1'b0;
    logic       STBY = 1'b0;
    logic       running = 1'b1;
    wire  [4:0] TRIM;
    wire        H;
    wire        TRIM_ON;
    wire        SWAP;
    wire        COMP_EN;
    wire        DONE;

    isabo_cal dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .CAL_EN  (CAL_EN),
        .COMP    (COMP),
        .STBY    (STBY),
        .TRIM    (TRIM),
        .H       (H),
        .TRIM_ON (TRIM_ON),
        .SWAP    (SWAP),
        .COMP_EN (COMP_EN),
        .DONE    (DONE)
    );

    wire [9:0] outputs = {TRIM, H, TRIM_ON, SWAP, COMP_EN, DONE};

    // comparator decision of the running case, row 2 * decision + SWAP,
    // bit 2 * TRIM + H, or bit UNTRIMMED with TRIM_ON low
    logic [UNTRIMMED:0] table_rows [0:2*DEPTH-1];

    integer stimulus;
    integer trace;
    longint start = 0;
    integer number = 0;
    logic   sampled;
    logic   powered = 1'b0;
    logic   upset = 1'b0;
    logic [8:0] held;

    // phases, a line begins as PH1 rises; while stopped, both keep their level
    initial begin
        forever begin
            if (running)
                CLK = 1'b1;
            #PHASE;
            if (running && CLK) begin
                sampled = CAL_EN;
                CLK = 1'b0;
                if (trace != 0)
                    $fdisplay(trace, "edge %0d %b", $time - start, sampled);
            end
            #GAP;
            if (running)
                PH2 = 1'b1;
            #PHASE;
            if (running)
                PH2 = 1'b0;
            #GAP;
        end
    end

    // comparator, cleared and off while COMP_EN is low; it decides only when it
    // was on through the whole of PH2, while the trial trim settles the output,
    // and a decision is lost if COMP_EN drops before the logic samples it.
    // Standby leaves its output unknown until its next decision, so a logic
    // that takes a decision across a standby shows it in the trim
    always @(COMP_EN) begin
        if (COMP_EN !== 1'b1) begin
            powered = 1'b0;
            COMP = upset ? 1'bx : 1'b0;
        end
    end

    always @(posedge STBY) begin
        powered = 1'b0;
        upset = 1'b1;
        COMP = 1'bx;
    end

    always @(posedge PH2)
        powered = COMP_EN === 1'b1 && STBY === 1'b0;

    always @(posedge PH2)
        held = {TRIM, H, TRIM_ON, SWAP, COMP_EN};

    always @(negedge PH2) begin
        if (powered && COMP_EN === 1'b1) begin
            if (number >= DEPTH)
                $fatal(1, "more than %0d decisions in one case", DEPTH);
            // $isunknown of a concatenation of nets reads 1 in Icarus, so the
            // reduction is tested for x instead
            if ((^{TRIM, H, TRIM_ON, SWAP}) === 1'bx)
                COMP = 1'bx;
            else if (TRIM_ON)
                COMP = table_rows[2 * number + SWAP][{TRIM, H}];
            else
                COMP = table_rows[2 * number + SWAP][UNTRIMMED];
            $fdisplay(trace, "decide %0d %0d %b %b %b %b %b", $time - start, number, SWAP, TRIM_ON,
                      {TRIM, H}, COMP, held === {TRIM, H, TRIM_ON, SWAP, COMP_EN});
            number = number + 1;
            upset = 1'b0;
        end else begin
            COMP = upset ? 1'bx : 1'b0;
        end
    end

    always @(outputs) begin
        if (trace != 0)
            $fdisplay(trace, "out %0d %b", $time - start, outputs);
    end

    // cases
    initial begin
        string  stimulus_path;
        string  trace_path;
        integer cases;
        integer index;
        integer lines;
        integer count;
        integer signal;
        integer level;
        longint moment;
        longint elapsed;

        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "no +stimulus= file given");
        if (!$value$plusargs("trace=%s", trace_path))
            $fatal(1, "no +trace= file given");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", stimulus_path);
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "cannot write %s", trace_path);
        if ($fscanf(stimulus, "%d", cases) != 1)
            $fatal(1, "no case count in %s", stimulus_path);

        for (int c = 0; c < cases; c++) begin
            if ($fscanf(stimulus, "%d %d %d", index, lines, count) != 3)
                $fatal(1, "unreadable header of case %0d", c);
            for (int row = 0; row < 2 * DEPTH; row++)
                if ($fscanf(stimulus, "%h", table_rows[row]) != 1)
                    $fatal(1, "unreadable decision row %0d of case %0d", row, index);

            start = $time;
            number = 0;
            $fdisplay(trace, "case %0d %0d", index, start);
            $fdisplay(trace, "out 0 %b", outputs);

            elapsed = 0;
            for (int e = 0; e < count; e++) begin
                if ($fscanf(stimulus, "%d %d %d", moment, signal, level) != 3)
                    $fatal(1, "unreadable event %0d of case %0d", e, index);
                if (moment < elapsed || moment >= lines * LINE)
                    $fatal(1, "event %0d of case %0d out of order", e, index);
                #(moment - elapsed);
                elapsed = moment;
                $fdisplay(trace, "set %0d %0d %0d %b", $time - start, signal, level, outputs);
                case (signal)
                    0: RST_N = level[0];
                    1: CAL_EN = level[0];
                    2: STBY = level[0];
                    3: running = level[0];
                    default: $fatal(1, "event %0d of case %0d names signal %0d", e, index, signal);
                endcase
            end

            #(lines * LINE - elapsed);
            $fdisplay(trace, "end %0d %0d", index, $time - start);
        end

        $fdisplay(trace, "finish %0d", cases);
        $fclose(trace);
        $finish;
    end

endmodule
