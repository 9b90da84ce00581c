// Offset calibration of the detector comparator on its coarse and fine trims, with the CTLE isolated.
// With every trim at zero, the majority of the decisions sets the sign. The six coarse bits and then the eight
// fine bits are tried from the MSB, each kept while the majority stays on the side it had at zero, so the
// search is 15 trials of a settle and a count. A part that kept every bit is at its rail and raises fail.
module detector_cal #(
    // the sign that lowers the ones
    parameter logic ONES_SIGN = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  rate,
    input  logic        decision,
    output logic [14:0] trim,
    output logic        done,
    output logic        fail
);

    // Each trial lets the comparator settle after the pins change and then counts its decisions, one a
    // clk_word (8, 10.67, 16 and 25.6 ns at rates 0 to 3). A trim step settles slowly on the detector's
    // averaging nodes, so the settle follows the largest step a trial can make. The sign trial, where the
    // trims may jump from any code to zero, and the coarse MSBs wait longest. The settle runs from the pins
    // changing to the first counted decision and is the time below rounded up to whole cycles. The counts
    // are odd, so a majority has no tie.
    logic [3:0]  trial;
    logic [31:0] settle_row;
    logic [7:0]  settle_2g0;
    logic [7:0]  settle_1g5;
    logic [7:0]  settle_1g0;
    logic [7:0]  settle_0g625;

    // settle cycles at rates 0 to 3
    always_comb
        case (trial)
            4'd0, 4'd1, 4'd2: settle_row = {8'd125, 8'd94, 8'd63, 8'd40};  // 1.0 us: sign, tc5, tc4
            4'd3:             settle_row = {8'd113, 8'd85, 8'd57, 8'd36};  // 0.9 us: tc3
            4'd4:             settle_row = {8'd100, 8'd75, 8'd50, 8'd32};  // 0.8 us: tc2
            4'd5:             settle_row = {8'd88,  8'd66, 8'd44, 8'd28};  // 0.7 us: tc1
            4'd6:             settle_row = {8'd75,  8'd57, 8'd38, 8'd24};  // 0.6 us: tc0
            4'd7, 4'd8:       settle_row = {8'd63,  8'd47, 8'd32, 8'd20};  // 0.5 us: tf7, tf6
            4'd9:             settle_row = {8'd50,  8'd38, 8'd25, 8'd16};  // 0.4 us: tf5
            4'd10:            settle_row = {8'd44,  8'd33, 8'd22, 8'd14};  // 0.35 us: tf4
            4'd11:            settle_row = {8'd38,  8'd29, 8'd19, 8'd12};  // 0.3 us: tf3
            4'd12:            settle_row = {8'd32,  8'd24, 8'd16, 8'd10};  // 0.25 us: tf2
            default:          settle_row = {8'd25,  8'd19, 8'd13, 8'd8};   // 0.2 us: tf1, tf0
        endcase

    assign {settle_2g0, settle_1g5, settle_1g0, settle_0g625} = settle_row;

    // count cycles, about 0.15 us
    localparam logic [7:0] COUNT_2G0   = 8'd19;
    localparam logic [7:0] COUNT_1G5   = 8'd15;
    localparam logic [7:0] COUNT_1G0   = 8'd9;
    localparam logic [7:0] COUNT_0G625 = 8'd5;

    logic [7:0] settle;
    logic [7:0] count;

    always_comb
        case (rate)
            2'd0:    {settle, count} = {settle_2g0, COUNT_2G0};
            2'd1:    {settle, count} = {settle_1g5, COUNT_1G5};
            2'd2:    {settle, count} = {settle_1g0, COUNT_1G0};
            default: {settle, count} = {settle_0g625, COUNT_0G625};
        endcase

    // The pins follow trim one clock later in omera_ctrl and the synchroniser adds two more, so a decision
    // reaches us three clocks after the comparator made it. Counting starts at settle + 2 on the timer, and
    // the last count shares its clock with the judgement. The bounds are registered, so they take up a new
    // trial one clock after its timer starts from zero. That is harmless because the first count is at
    // least ten clocks in, and the rate is held during a search.
    logic [8:0] first_count;
    logic [8:0] last_count;
    logic [7:0] half;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first_count <= 9'd0;
            last_count  <= 9'd0;
            half        <= 8'd0;
        end else begin
            first_count <= {1'b0, settle} + 9'd2;
            last_count  <= {1'b0, settle} + {1'b0, count} + 9'd1;
            half        <= count >> 1;
        end

    logic        running;
    logic        sign_trial;
    logic [8:0]  timer;
    logic [7:0]  ones;
    logic        reference;
    logic        sign;
    logic [13:0] kept;
    logic [13:0] mask;

    // trims in the order {sign, coarse[5:0], fine[7:0]}, with the bit under trial set
    assign trim = {sign, kept | mask};

    logic       counting;
    logic       judging;
    logic [7:0] total;
    logic       mostly_ones;
    logic       held;

    assign counting    = running && timer >= first_count;
    assign judging     = running && timer == last_count;
    assign total       = ones + {7'd0, decision};
    assign mostly_ones = total > half;
    assign held        = mostly_ones == reference;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running    <= 1'b0;
            sign_trial <= 1'b0;
            trial      <= 4'd0;
            timer      <= 9'd0;
            ones       <= 8'd0;
            reference  <= 1'b0;
            sign       <= 1'b0;
            kept       <= 14'd0;
            mask       <= 14'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else if (start) begin
            running    <= 1'b1;
            sign_trial <= 1'b1;
            trial      <= 4'd0;
            timer      <= 9'd0;
            ones       <= 8'd0;
            sign       <= 1'b0;
            kept       <= 14'd0;
            mask       <= 14'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else if (judging) begin
            timer <= 9'd0;
            ones  <= 8'd0;
            trial <= trial + 4'd1;
            if (sign_trial) begin
                // mostly ones at zero trim: the sign that lowers the ones
                reference  <= mostly_ones;
                sign       <= ~(mostly_ones ^ ONES_SIGN);
                sign_trial <= 1'b0;
                mask       <= 14'b10_0000_0000_0000;
            end else begin
                mask <= mask >> 1;
                if (held)
                    kept <= kept | mask;
                if (mask[0]) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    fail    <= &kept[13:8] || &{kept[7:1], held};
                end
            end
        end else if (running) begin
            timer <= timer + 9'd1;
            if (counting)
                ones <= total;
        end

endmodule
