// Offset calibration of the even and odd slicers, with the CTLE isolated.
// Each trim starts at zero, where the majority of ones over a window sets its sign, and its magnitude bits are
// then tried from the MSB, each kept while the majority stays on the side it had at zero. A trial waits
// SETTLE_WORDS for the new trims to reach the word before it counts. A trim that keeps every bit ends at
// magnitude 15 still on the same side, which raises its fail bit.
module offset_cal #(
    // the value of t4 that lowers the ones of each slicer
    parameter logic EVEN_ONES_SIGN = 1'b1,
    parameter logic ODD_ONES_SIGN  = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  rate,
    input  logic [15:0] word,
    output logic [4:0]  trim_even,
    output logic [4:0]  trim_odd,
    output logic        done,
    output logic [1:0]  fail
);

    localparam logic [7:0] SETTLE_WORDS = 8'd8;

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;
    localparam logic [1:0] JUDGE  = 2'd3;

    localparam logic [1:0] ONES_SIGN = {ODD_ONES_SIGN, EVEN_ONES_SIGN};

    logic [1:0]  state;
    logic [7:0]  timer;
    logic [7:0]  window;
    logic        sign_step;
    logic [3:0]  mask;
    logic [11:0] ones_even;
    logic [11:0] ones_odd;

    // slicers in the order even, odd
    logic [1:0]  sign;
    logic [1:0]  reference;
    logic [7:0]  magnitude;
    logic [1:0]  mostly_ones;

    // about 1.5 us a trial at every rate, five trials in about 8 us
    always_comb
        case (rate)
            2'd0:    window = 8'd192;
            2'd1:    window = 8'd144;
            2'd2:    window = 8'd96;
            default: window = 8'd60;
        endcase

    logic [7:0] even_bits;
    logic [7:0] odd_bits;

    always_comb
        for (int k = 0; k < 8; k++) begin
            even_bits[k] = word[2 * k];
            odd_bits[k]  = word[2 * k + 1];
        end

    // eight samples a word for each slicer
    assign mostly_ones[0] = ones_even > ({1'b0, window, 3'd0} >> 1);
    assign mostly_ones[1] = ones_odd > ({1'b0, window, 3'd0} >> 1);

    // trims on the pins: zero during the sign trial, then the kept bits and the bit under trial
    logic [7:0] shown;

    assign shown = state == IDLE ? magnitude : sign_step ? 8'd0 : magnitude | {2{mask}};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim_even <= 5'd0;
            trim_odd  <= 5'd0;
        end else begin
            trim_even <= {sign[0], shown[3:0]};
            trim_odd  <= {sign[1], shown[7:4]};
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= 8'd0;
            sign_step <= 1'b0;
            mask      <= 4'd0;
            ones_even <= 12'd0;
            ones_odd  <= 12'd0;
            sign      <= 2'd0;
            reference <= 2'd0;
            magnitude <= 8'd0;
            done      <= 1'b0;
            fail      <= 2'd0;
        end else if (start) begin
            state     <= SETTLE;
            timer     <= 8'd0;
            sign_step <= 1'b1;
            mask      <= 4'd0;
            sign      <= 2'd0;
            magnitude <= 8'd0;
            done      <= 1'b0;
            fail      <= 2'd0;
        end else begin
            case (state)
                SETTLE:
                    if (timer == SETTLE_WORDS - 8'd1) begin
                        timer     <= 8'd0;
                        ones_even <= 12'd0;
                        ones_odd  <= 12'd0;
                        state     <= COUNT;
                    end else begin
                        timer <= timer + 8'd1;
                    end

                COUNT: begin
                    ones_even <= ones_even + {8'd0, 4'($countones(even_bits))};
                    ones_odd  <= ones_odd + {8'd0, 4'($countones(odd_bits))};
                    if (timer == window - 8'd1)
                        state <= JUDGE;
                    else
                        timer <= timer + 8'd1;
                end

                JUDGE: begin
                    timer <= 8'd0;
                    if (sign_step) begin
                        // mostly ones at zero trim: the sign that lowers the ones
                        reference <= mostly_ones;
                        sign      <= ~(mostly_ones ^ ONES_SIGN);
                        sign_step <= 1'b0;
                        mask      <= 4'b1000;
                        state     <= SETTLE;
                    end else begin
                        for (int t = 0; t < 2; t++)
                            if (mostly_ones[t] == reference[t])
                                magnitude[4 * t +: 4] <= magnitude[4 * t +: 4] | mask;
                        mask <= mask >> 1;
                        if (mask == 4'b0001)
                            state <= IDLE;
                        else
                            state <= SETTLE;
                    end
                end

                default: ;
            endcase

            // a trim that kept every bit is stuck at its rail
            if (state == JUDGE && !sign_step && mask == 4'b0001) begin
                done <= 1'b1;
                for (int t = 0; t < 2; t++)
                    fail[t] <= (magnitude[4 * t +: 4] | mask) == 4'hf && mostly_ones[t] == reference[t];
            end
        end

endmodule
