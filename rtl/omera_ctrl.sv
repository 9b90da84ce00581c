// OMERA lane control logic: the 1:2, PRBS checker, detector tuning, offset calibration of the slicers and of
// the detector comparator, boost loop, sequencer and register port. clk_word is clk_div divided by two in a
// register here.
module omera_ctrl (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [3:0]  d_even,
    input  logic [3:0]  d_odd,
    input  logic        bal_out,
    input  logic        tune_out,
    output logic        clk_word,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        bias_en,
    output logic        cal,
    output logic        tune,
    output logic [1:0]  rate,
    output logic [4:0]  boost,
    output logic [4:0]  gm_trim,
    output logic [4:0]  trim_even,
    output logic [4:0]  trim_odd,
    output logic [14:0] trim_det,
    output logic [15:0] word,
    output logic [2:0]  state,
    output logic        busy,
    output logic        locked
);

    logic rst_div_n;
    logic rst_word_n;
    logic word_divider;
    logic word_phase;

    // clocks and resets
    reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    // clk_word is a generated clock (clk_div / 2) for the flow. word_phase is the same register kept as
    // data. It is high on the clk_div edges where clk_word falls, which are the only edges on which clk_div
    // registers read by the clk_word domain may change.
    always_ff @(posedge clk_div or negedge rst_div_n)
        if (!rst_div_n) begin
            word_divider <= 1'b0;
            word_phase   <= 1'b0;
        end else begin
            word_divider <= ~word_divider;
            word_phase   <= ~word_phase;
        end

    // The flow's tree builder crashes on a generated clock at the divider's own output, so the flow's
    // synthesis (SKY130HD_CELLS) puts a clock buffer after it to carry the clock instead.
`ifdef SKY130HD_CELLS
    sky130_fd_sc_hd__clkbuf_16 word_clock_buffer (.A(word_divider), .X(clk_word));
`else
    assign clk_word = word_divider;
`endif

    reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));

    // detector decisions, shared by calibration and the loop
    logic decision;

    sync2 bal_sync (.clk(clk_word), .rst_n(rst_word_n), .d(bal_out), .q(decision));

    // register port
    logic [1:0]  rate_set;
    logic        rate_write;
    logic        restart;
    logic        clear_errors;
    logic        prbs31;
    logic [3:0]  scale;
    logic [2:0]  read_step;
    logic [15:0] read_window;
    logic [4:0]  force_enable;
    logic [4:0]  force_boost;
    logic [4:0]  force_gm;
    logic [4:0]  force_even;
    logic [4:0]  force_odd;
    logic [14:0] force_detector;
    logic [9:0]  flags;
    logic [15:0] errors;

    regs registers (
        .clk(clk_word), .rst_n(rst_word_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .rate(rate_set), .rate_write(rate_write), .restart(restart), .clear_errors(clear_errors),
        .prbs31(prbs31), .scale(scale), .read_step(read_step),
        .force_enable(force_enable), .force_boost(force_boost), .force_gm(force_gm),
        .force_even(force_even), .force_odd(force_odd), .force_detector(force_detector),
        .state(state), .busy(busy), .locked(locked), .flags(flags), .errors(errors),
        .boost(boost), .gm_trim(gm_trim), .trim_even(trim_even), .trim_odd(trim_odd),
        .trim_detector(trim_det), .read_window(read_window)
    );

    // sequencer
    logic       seq_busy;
    logic       seq_bias_en;
    logic       seq_cal;
    logic       tune_enable;
    logic       tune_done;
    logic       tune_fail;
    logic       cal_start;
    logic       cal_detector;
    logic       cal_done;
    logic [2:0] cal_fail;
    logic       slicers_done;
    logic       detector_done;
    logic       loop_start;
    logic       loop_run;
    logic       loop_done;
    logic       loop_rail;
    logic       check_enable;

    sequencer control (
        .clk(clk_word), .rst_n(rst_word_n),
        .rate(rate_set), .scale(scale), .rate_write(rate_write), .restart(restart),
        .tune_done(tune_done), .tune_fail(tune_fail), .cal_done(cal_done), .cal_fail(cal_fail),
        .loop_done(loop_done), .loop_rail(loop_rail), .locked(locked),
        .state(state), .busy(seq_busy), .bias_en(seq_bias_en), .cal(seq_cal),
        .tune_enable(tune_enable), .cal_start(cal_start), .cal_detector(cal_detector),
        .loop_start(loop_start), .loop_run(loop_run), .check_enable(check_enable), .flags(flags)
    );

    // data path
    deser deserialiser (
        .clk_div(clk_div), .rst_n(rst_div_n), .word_phase(word_phase),
        .d_even(d_even), .d_odd(d_odd), .word(word)
    );

    // The word is taken into clk_word once for the checker and calibration, so their arithmetic has a
    // whole clk_word period rather than the half period left after the word changes.
    logic [15:0] word_sampled;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n)
            word_sampled <= 16'd0;
        else
            word_sampled <= word;

    prbs_check prbs (
        .clk(clk_word), .rst_n(rst_word_n), .enable(check_enable), .prbs31(prbs31), .clear(clear_errors),
        .word(word_sampled), .locked(locked), .errors(errors)
    );

    // searches
    logic [4:0]  tuned_gm;
    logic [4:0]  cal_even;
    logic [4:0]  cal_odd;
    logic [14:0] cal_det;
    logic [4:0]  loop_trial;

    tune tuning (
        .clk_div(clk_div), .rst_n(rst_div_n), .word_phase(word_phase), .enable(tune_enable),
        .rate(rate_set), .tune_out(tune_out), .tune_pin(tune), .code(tuned_gm), .done(tune_done), .fail(tune_fail)
    );

    offset_cal calibration (
        .clk(clk_word), .rst_n(rst_word_n), .start(cal_start), .rate(rate_set), .word(word_sampled),
        .trim_even(cal_even), .trim_odd(cal_odd), .done(slicers_done), .fail(cal_fail[1:0])
    );

    // The detector is searched beside the slicers only in calibrate. Re-calibration at the trained code
    // starts the slicers alone, and the detector's done, still high from calibrate, lets it finish.
    detector_cal detector_calibration (
        .clk(clk_word), .rst_n(rst_word_n), .start(cal_start && cal_detector), .rate(rate_set),
        .decision(decision), .trim(cal_det), .done(detector_done), .fail(cal_fail[2])
    );

    assign cal_done = slicers_done && detector_done;

    // The loop's settled code is not needed here: the trial code on the pins equals it once the loop holds.
    /* verilator lint_off PINCONNECTEMPTY */
    boost_loop loop (
        .clk(clk_word), .rst_n(rst_word_n), .start(loop_start), .run(loop_run),
        .rate(rate_set), .scale(scale), .decision(decision),
        .read_step(read_step), .read_window(read_window),
        .code(), .trial(loop_trial), .done(loop_done), .rail(loop_rail)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // lane pins, each straight from a register
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            busy      <= 1'b1;
            bias_en   <= 1'b0;
            cal       <= 1'b1;
            rate      <= 2'd0;
            boost     <= 5'd16;
            gm_trim   <= 5'd16;
            trim_even <= 5'd0;
            trim_odd  <= 5'd0;
            trim_det  <= 15'd0;
        end else begin
            busy      <= seq_busy;
            bias_en   <= seq_bias_en;
            cal       <= seq_cal;
            rate      <= rate_set;
            boost     <= force_enable[0] ? force_boost : loop_trial;
            gm_trim   <= force_enable[1] ? force_gm : tuned_gm;
            trim_even <= force_enable[2] ? force_even : cal_even;
            trim_odd  <= force_enable[3] ? force_odd : cal_odd;
            trim_det  <= force_enable[4] ? force_detector : cal_det;
        end

endmodule
