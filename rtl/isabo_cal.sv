module isabo_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_EN,
    input  logic       COMP,
    input  logic       STBY,
    output logic [4:0] TRIM,
    output logic       H,
    output logic       TRIM_ON,
    output logic       SWAP,
    output logic       COMP_EN,
    output logic       DONE
);

    // ARM leaves on a change of one state bit, so a reset release close to
    // the falling edge of CLK can only delay the start by a line. Standby ends
    // in ARM or IDLE, which differ in that bit alone
    typedef enum logic [1:0] {
        ARM      = 2'b00,
        SEARCH   = 2'b01,
        IDLE     = 2'b10,
        FINISHED = 2'b11
    } state_t;

    state_t     state;
    logic [4:0] code;
    logic [2:0] position;
    logic [4:0] first_code;
    logic       second;
    logic       half;

    // decision on the bit under test
    logic       keep;
    logic [4:0] mask;
    logic [4:0] decided;
    logic [5:0] sum;

    assign keep    = COMP ^ second;
    assign mask    = 5'b00001 << position;
    assign decided = keep ? code : code & ~mask;
    assign sum     = {1'b0, first_code} + {1'b0, decided} + 6'd1;

    // standby seen since the last falling edge of CLK
    logic       pending;
    logic       standby;

    assign standby = STBY || pending;

`ifdef ISABO_CELLS
    // Yosys cannot map a flip-flop with both an asynchronous set and reset, so
    // the kit's set-reset cell is placed here. Its set is gated by RST_N, so the
    // two are never asserted together, and the model below is the same flop
    sg13g2_sdfbbp_1 flag (
        .CLK     (~CLK),
        .D       (1'b0),
        .SCD     (1'b0),
        .SCE     (1'b0),
        .SET_B   (~(STBY && RST_N)),
        .RESET_B (RST_N),
        .Q       (pending),
        .Q_N     ()
    );
`else
    logic       set;

    assign set = STBY && RST_N;

    always_ff @(negedge CLK or negedge RST_N or posedge set) begin
        if (!RST_N)
            pending <= 1'b0;
        else if (set)
            pending <= 1'b1;
        else
            pending <= 1'b0;
    end
`endif

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= ARM;
            code       <= 5'b10000;
            position   <= 3'd4;
            first_code <= 5'b00000;
            second     <= 1'b0;
            half       <= 1'b0;
        end else if (!CAL_EN) begin
            state      <= IDLE;
            code       <= 5'b10000;
            position   <= 3'd4;
            second     <= 1'b0;
            half       <= 1'b0;
        end else if (standby && state != FINISHED) begin
            // back to the first trial, and to ARM at once if STBY is already low
            if (STBY)
                state  <= IDLE;
            else
                state  <= ARM;
            code       <= 5'b10000;
            position   <= 3'd4;
            second     <= 1'b0;
            half       <= 1'b0;
        end else begin
            case (state)
                IDLE:   state <= ARM;
                ARM:    state <= SEARCH;

                SEARCH: begin
                    if (position != 3'd0) begin
                        code     <= decided | (mask >> 1);
                        position <= position - 3'd1;
                    end else if (!second) begin
                        first_code <= decided;
                        code       <= 5'b10000;
                        position   <= 3'd4;
                        second     <= 1'b1;
                    end else begin
                        // apply the sum of both results in half steps
                        code   <= sum[5:1];
                        half   <= sum[0];
                        second <= 1'b0;
                        state  <= FINISHED;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // outputs
    assign TRIM    = code;
    assign H       = half;
    assign SWAP    = second;
    assign DONE    = state == FINISHED;
    assign COMP_EN = state == SEARCH || (state == ARM && CAL_EN);
    assign TRIM_ON = state == SEARCH || state == FINISHED || (state == ARM && CAL_EN);

endmodule
