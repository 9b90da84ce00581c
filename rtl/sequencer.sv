// Bring-up sequence of the lane: reset, settle, tune, calibrate, adapt, re-calibrate and run.
// Each state after settle waits for its block and gives up at a time-out, raising that state's flag and going
// on. A write of the rate parks the lane with the CTLE isolated and the loop frozen until restart. Restart is
// written once the new clock runs, clears the flags and runs again from tuning.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] rate,
    input  logic [3:0] scale,
    input  logic       rate_write,
    input  logic       restart,
    input  logic       tune_done,
    input  logic       tune_fail,
    input  logic       cal_done,
    input  logic [2:0] cal_fail,
    input  logic       loop_done,
    input  logic       loop_rail,
    input  logic       locked,
    output logic [2:0] state,
    output logic       busy,
    output logic       bias_en,
    output logic       cal,
    output logic       tune_enable,
    output logic       cal_start,
    output logic       cal_detector,
    output logic       loop_start,
    output logic       loop_run,
    output logic       check_enable,
    output logic [9:0] flags
);

    localparam logic [2:0] RESET  = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] TUNE   = 3'd2;
    localparam logic [2:0] CAL    = 3'd3;
    localparam logic [2:0] ADAPT  = 3'd4;
    localparam logic [2:0] RECAL  = 3'd5;
    localparam logic [2:0] RUN    = 3'd6;
    localparam logic [2:0] PARK   = 3'd7;

    // flag bits
    localparam int TUNE_FAIL     = 0;
    localparam int CAL_FAIL      = 1;
    localparam int RAIL          = 4;
    localparam int TUNE_TIMEOUT  = 5;
    localparam int CAL_TIMEOUT   = 6;
    localparam int ADAPT_TIMEOUT = 7;
    localparam int RECAL_TIMEOUT = 8;
    localparam int LOCK_TIMEOUT  = 9;

    logic [15:0] timer;
    logic [15:0] two_us;
    logic [15:0] five_us;
    logic [15:0] ten_us;
    logic [15:0] thirteen_us;
    logic [15:0] adapt_quarter;
    logic [15:0] adapt_limit;
    logic [15:0] limit;

    // clk_word cycles at 125, 93.75, 62.5 and 39.0625 MHz
    always_comb
        case (rate)
            2'd0: begin
                two_us        = 16'd250;
                five_us       = 16'd625;
                ten_us        = 16'd1250;
                thirteen_us   = 16'd1625;
                adapt_quarter = 16'd3000;
            end
            2'd1: begin
                two_us        = 16'd188;
                five_us       = 16'd469;
                ten_us        = 16'd938;
                thirteen_us   = 16'd1219;
                adapt_quarter = 16'd2250;
            end
            2'd2: begin
                two_us        = 16'd125;
                five_us       = 16'd313;
                ten_us        = 16'd625;
                thirteen_us   = 16'd813;
                adapt_quarter = 16'd1500;
            end
            default: begin
                two_us        = 16'd79;
                five_us       = 16'd196;
                ten_us        = 16'd391;
                thirteen_us   = 16'd508;
                adapt_quarter = 16'd938;
            end
        endcase

    // Adaptation is allowed 96 us, stretched with the loop windows when they are scaled up.
    assign adapt_limit = adapt_quarter * {12'd0, scale > 4'd4 ? scale : 4'd4};

    always_comb
        case (state)
            SETTLE:       limit = two_us;
            // six trials with their 512 ns rests take up to 4.6 us, at 0.625 Gb/s
            TUNE:         limit = five_us;
            CAL:          limit = thirteen_us;
            ADAPT:        limit = adapt_limit;
            default:      limit = ten_us;
        endcase

    // Tuning sees enable low for two clk_word cycles on entry, so a restart in the middle of a search
    // still starts a new one.
    assign tune_enable  = state == TUNE && timer >= 16'd2;
    assign cal_start    = (state == CAL || state == RECAL) && timer == 16'd0;
    assign cal_detector = state == CAL;
    assign loop_start   = state == ADAPT && timer == 16'd0;
    assign loop_run     = state == ADAPT;
    assign check_enable = state == RUN;
    assign busy         = state != RUN;
    assign bias_en      = state != RESET;
    assign cal          = state != ADAPT && state != RUN;

    // The time-out compares with a registered last cycle, which follows a change of state one clock late,
    // while the timer is still far below any limit.
    logic [15:0] last_cycle;
    logic        timed_out;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            last_cycle <= 16'd0;
        else
            last_cycle <= limit - 16'd1;

    assign timed_out = timer >= last_cycle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= RESET;
            timer   <= 16'd0;
            flags   <= 10'd0;
        end else begin
            if (timer != 16'hffff)
                timer <= timer + 16'd1;

            if (rate_write) begin
                state <= PARK;
                timer <= 16'd0;
            end else if (restart) begin
                state <= TUNE;
                timer <= 16'd0;
                flags <= 10'd0;
            end else begin
                case (state)
                    RESET: begin
                        state <= SETTLE;
                        timer <= 16'd0;
                    end

                    SETTLE:
                        if (timed_out) begin
                            state <= TUNE;
                            timer <= 16'd0;
                        end

                    TUNE:
                        if (tune_enable && tune_done) begin
                            flags[TUNE_FAIL] <= flags[TUNE_FAIL] | tune_fail;
                            state <= CAL;
                            timer <= 16'd0;
                        end else if (timed_out) begin
                            flags[TUNE_TIMEOUT] <= 1'b1;
                            state <= CAL;
                            timer <= 16'd0;
                        end

                    CAL, RECAL:
                        if (timer != 16'd0 && cal_done) begin
                            flags[CAL_FAIL +: 3] <= flags[CAL_FAIL +: 3] | cal_fail;
                            state <= state == CAL ? ADAPT : RUN;
                            timer <= 16'd0;
                        end else if (timed_out) begin
                            if (state == CAL)
                                flags[CAL_TIMEOUT] <= 1'b1;
                            else
                                flags[RECAL_TIMEOUT] <= 1'b1;
                            state <= state == CAL ? ADAPT : RUN;
                            timer <= 16'd0;
                        end

                    ADAPT:
                        if (timer != 16'd0 && loop_done) begin
                            flags[RAIL] <= flags[RAIL] | loop_rail;
                            state <= RECAL;
                            timer <= 16'd0;
                        end else if (timed_out) begin
                            flags[ADAPT_TIMEOUT] <= 1'b1;
                            state <= RECAL;
                            timer <= 16'd0;
                        end

                    // the lock time-out is raised once and the lane stays in run
                    RUN:
                        if (!locked && timer == ten_us - 16'd1)
                            flags[LOCK_TIMEOUT] <= 1'b1;

                    default: ;
                endcase
            end

        end

endmodule
