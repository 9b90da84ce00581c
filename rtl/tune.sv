// Trims the detector's transconductors (g) by timing its replica integrator against a window of clk_div
// periods set by the rate, 64 ns at every rate. Each trial sets g, rests 512 ns with tune low while the replica
// is reset, raises tune and counts periods from the clk_div edge after it, on which the cell starts its
// replica, until the synchronised tune_out rises, and a crossing later than the window (or none) keeps the
// trial bit, from the MSB down. We then keep whichever of the last late code and the code above it crossed
// nearer the window, and raise fail when even 31 crosses late or even 0 crosses early.
module tune (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       word_phase,
    input  logic       enable,
    input  logic [1:0] rate,
    input  logic       tune_out,
    output logic       tune_pin,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    // Edges after tune's own before the count runs: the cell takes tune on the next clk_div edge, so that
    // the race starts from clk_div at the cell rather than from this logic's output delay, and the
    // synchroniser takes two more.
    localparam logic [5:0] LATENCY = 6'd3;

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] LOAD    = 4'd1;
    localparam logic [3:0] REST    = 4'd2;
    localparam logic [3:0] RACE    = 4'd3;
    localparam logic [3:0] MEASURE = 4'd4;
    localparam logic [3:0] JUDGE   = 4'd5;
    localparam logic [3:0] COMPARE = 4'd6;
    localparam logic [3:0] CHOOSE  = 4'd7;
    localparam logic [3:0] FINISH  = 4'd8;

    logic       crossed;

    sync2 crossing_sync (.clk(clk_div), .rst_n(rst_n), .d(tune_out), .q(crossed));

    logic [3:0] state;
    logic [5:0] count;
    logic [7:0] rest_count;
    logic       rested;
    logic       synced;
    logic       at_limit;
    logic [5:0] over;
    logic [5:0] under;
    logic       late;
    logic [5:0] above;
    logic [5:0] below;
    logic [4:0] mask;
    logic [4:0] base;
    logic [4:0] trial;
    logic       zero_trial;
    logic       have_late;
    logic       have_early;
    logic [5:0] late_distance;
    logic [5:0] early_distance;
    logic       nearer;
    logic [4:0] choice;
    logic       choice_fail;

    // 16, 12, 8 and 5 periods are 64 ns at 250, 187.5, 125 and 78.125 MHz
    logic [5:0] rate_window;

    // A trial code that connects a tail line pulls na down, and the replica reads late until na and the
    // lines have settled, about 0.5 us at the slow corners. Every trial therefore rests 512 ns after the
    // pins change: 128, 96, 64 and 40 periods, each held here less one.
    logic [7:0] rate_rest_last;

    always_comb
        case (rate)
            2'd0: begin
                rate_window    = 6'd16;
                rate_rest_last = 8'd127;
            end
            2'd1: begin
                rate_window    = 6'd12;
                rate_rest_last = 8'd95;
            end
            2'd2: begin
                rate_window    = 6'd8;
                rate_rest_last = 8'd63;
            end
            default: begin
                rate_window    = 6'd5;
                rate_rest_last = 8'd39;
            end
        endcase

    // Enable and the rate come from clk_word, whose tree runs late of clk_div's by the divider and its own
    // buffers. They are taken only on the clk_div edges where clk_word rises, which gives them a whole
    // clk_word period (the flow's multicycle path), and no search logic hangs on them.
    logic       enabled;
    logic [5:0] window;
    logic [5:0] limit;
    logic [5:0] limit_over;
    logic [7:0] rest_last;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            enabled    <= 1'b0;
            window     <= 6'd0;
            limit      <= 6'd0;
            limit_over <= 6'd0;
            rest_last  <= 8'd0;
        end else if (!word_phase) begin
            enabled    <= enable;
            window     <= rate_window;
            rest_last  <= rate_rest_last;
            // a trial that has not crossed by twice the window counts as late
            limit      <= {rate_window[4:0], 1'b0} + 6'd4;
            limit_over <= rate_window + 6'd4;
        end

    logic [4:0] next_base;

    assign next_base = (late && !zero_trial) ? base | mask : base;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            tune_pin       <= 1'b0;
            code           <= 5'd16;
            done           <= 1'b0;
            fail           <= 1'b0;
            count          <= 6'd0;
            rest_count     <= 8'd0;
            rested         <= 1'b0;
            synced         <= 1'b0;
            at_limit       <= 1'b0;
            over           <= 6'd0;
            under          <= 6'd0;
            late           <= 1'b0;
            above          <= 6'd0;
            below          <= 6'd0;
            mask           <= 5'd0;
            base           <= 5'd0;
            trial          <= 5'd0;
            zero_trial     <= 1'b0;
            have_late      <= 1'b0;
            have_early     <= 1'b0;
            late_distance  <= 6'd0;
            early_distance <= 6'd0;
            nearer         <= 1'b0;
            choice         <= 5'd0;
            choice_fail    <= 1'b0;
        end else if (!enabled) begin
            // code, done and fail change only where clk_word falls, like every path into clk_word
            state    <= IDLE;
            tune_pin <= 1'b0;
            if (word_phase)
                done <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!done) begin
                        mask       <= 5'b10000;
                        base       <= 5'd0;
                        trial      <= 5'b10000;
                        zero_trial <= 1'b0;
                        have_late  <= 1'b0;
                        have_early <= 1'b0;
                        state      <= LOAD;
                    end

                LOAD:
                    if (word_phase) begin
                        code       <= trial;
                        rest_count <= 8'd0;
                        rested     <= 1'b0;
                        state      <= REST;
                    end

                // the replica is reset while tune is low, and tune_out must be seen low again
                REST:
                    if (!rested) begin
                        rest_count <= rest_count + 8'd1;
                        rested     <= rest_count == rest_last;
                    end else if (!crossed) begin
                        tune_pin <= 1'b1;
                        count    <= 6'd1;
                        synced   <= 1'b0;
                        at_limit <= 1'b0;
                        over     <= -window;
                        under    <= window;
                        state    <= RACE;
                    end

                // Count is the number of edges since tune rose, LATENCY of them the cell's and the
                // synchroniser's. The crossing is the count less those (never below 0), and over and under
                // carry it less the window and the window less it, as signed counts. They and the flags for the
                // rest, the synchroniser and the limit are kept a clock ahead, so no subtraction or comparison
                // lies in front of the race's own decision.
                RACE:
                    if (crossed || at_limit) begin
                        tune_pin <= 1'b0;
                        above    <= !crossed ? limit_over : over;
                        below    <= under;
                        state    <= MEASURE;
                    end else begin
                        count    <= count + 6'd1;
                        synced   <= count + 6'd1 >= LATENCY;
                        at_limit <= count + 6'd1 == limit;
                        if (synced) begin
                            over  <= over + 6'd1;
                            under <= under - 6'd1;
                        end
                    end

                // The lateness, the comparison of the last early and late distances and the choice each
                // take a clock of their own, to fit a clk_div period at the slow corner.
                MEASURE: begin
                    late  <= !above[5] && above != 6'd0;
                    state <= JUDGE;
                end

                JUDGE: begin
                    if (late) begin
                        have_late     <= 1'b1;
                        late_distance <= above;
                    end else begin
                        have_early     <= 1'b1;
                        early_distance <= below;
                    end
                    base <= next_base;

                    if (!zero_trial && mask != 5'b00001) begin
                        mask  <= mask >> 1;
                        trial <= next_base | (mask >> 1);
                        state <= LOAD;
                    end else if (!zero_trial && !have_early && late) begin
                        choice      <= 5'd31;
                        choice_fail <= 1'b1;
                        state       <= FINISH;
                    end else if (!zero_trial && !have_late && !late) begin
                        // every trial was early, so code 0 itself has not been timed yet
                        zero_trial <= 1'b1;
                        trial      <= 5'd0;
                        state      <= LOAD;
                    end else if (zero_trial && !late) begin
                        choice      <= 5'd0;
                        choice_fail <= 1'b1;
                        state       <= FINISH;
                    end else begin
                        state <= COMPARE;
                    end
                end

                COMPARE: begin
                    nearer <= early_distance <= late_distance;
                    state  <= CHOOSE;
                end

                // of the last late code and the one above it, the one that crossed nearer the window
                CHOOSE: begin
                    choice      <= nearer ? base + 5'd1 : base;
                    choice_fail <= 1'b0;
                    state       <= FINISH;
                end

                FINISH:
                    if (word_phase) begin
                        code  <= choice;
                        fail  <= choice_fail;
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
