// tune behind the word divider and the gm pin register that omera_ctrl puts around it, on a clk_div of the
// rate's own period, with the gate for the balance cell's clk
module tune_path (
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] rate,
    input  logic       tune_out,
    output logic [4:0] gm_trim,
    output logic       tune,
    output logic       racing,
    output logic       done_pin,
    output logic       fail_pin
);

    // half periods in ns at 250, 187.5, 125 and 78.125 MHz
    realtime    half = 2.0;
    logic       clk_div = 1'b0;

    always_comb
        case (rate)
            2'd0:    half = 2.0;
            2'd1:    half = 2.667;
            2'd2:    half = 4.0;
            default: half = 6.4;
        endcase

    // The first half period waits 1 ns for the rate pins, which reach the logic a step after time 0, so that
    // clk_div first rises 1 ns and half the rate's period in (omera.tune_cosim.first_edge).
    initial begin
        #1;
        forever #(half) clk_div = ~clk_div;
    end

    // The bench gates the cell's clk with racing, as a clock gate does it, to the edges from the one after
    // tune rises to tune's fall: the cell's flop takes tune on the first, and its comparator is clocked while
    // the replica races but not through the rests, which keeps their decisions out of the transient's cost.
    // racing changes while clk_div is low.
    initial racing = 1'b0;

    always @(negedge clk_div)
        racing <= tune;

    logic       word_phase;
    logic       clk_word;
    logic [4:0] code;
    logic       done;
    logic       fail;
    logic       done_held;
    logic       fail_held;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            word_phase <= 1'b0;
            clk_word   <= 1'b0;
        end else begin
            word_phase <= ~word_phase;
            clk_word   <= ~clk_word;
        end

    tune tuning (
        .clk_div(clk_div), .rst_n(rst_n), .word_phase(word_phase), .enable(enable), .rate(rate),
        .tune_out(tune_out), .tune_pin(tune), .code(code), .done(done), .fail(fail)
    );

    // Done and fail reach the pins a clk_word after the code that they finish, so a bench that stops on done
    // reads the chosen code settled on the pins rather than the last trial's.
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) begin
            gm_trim   <= 5'd16;
            done_held <= 1'b0;
            fail_held <= 1'b0;
            done_pin  <= 1'b0;
            fail_pin  <= 1'b0;
        end else begin
            gm_trim   <= code;
            done_held <= done;
            fail_held <= fail;
            done_pin  <= done_held;
            fail_pin  <= fail_held;
        end

endmodule
