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

    // Settle and count of a trial in clk_word cycles (8, 10.67, 16 and 25.6 ns at rates 0 to 3). The settle
    // runs from the pins changing to the comparator's first counted decision. The counts are odd, so a
    // majority has no tie.
    localparam logic [7:0] SETTLE_2G0   = 8'd50;  // 400 ns
    localparam logic [7:0] COUNT_2G0    = 8'd19;  // 152 ns
    localparam logic [7:0] SETTLE_1G5   = 8'd38;  // 405 ns
    localparam logic [7:0] COUNT_1G5    = 8'd15;  // 160 ns
    localparam logic [7:0] SETTLE_1G0   = 8'd25;  // 400 ns
    localparam logic [7:0] COUNT_1G0    = 8'd9;   // 144 ns
    localparam logic [7:0] SETTLE_0G625 = 8'd16;  // 410 ns
    localparam logic [7:0] COUNT_0G625  = 8'd5;   // 128 ns

    logic [7:0] settle;
    logic [7:0] count;

    always_comb
        case (rate)
            2'd0:    {settle, count} = {SETTLE_2G0, COUNT_2G0};
            2'd1:    {settle, count} = {SETTLE_1G5, COUNT_1G5};
            2'd2:    {settle, count} = {SETTLE_1G0, COUNT_1G0};
            default: {settle, count} = {SETTLE_0G625, COUNT_0G625};
        endcase

    // The pins follow trim one clock later in omera_ctrl and the synchroniser adds two more, so a decision
    // reaches us three clocks after the comparator made it. Counting starts at settle + 2 on the timer, and
    // the last count shares its clock with the judgement. The bounds are registered and follow the rate a
    // clock late, which is harmless because the rate is held during a search.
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
