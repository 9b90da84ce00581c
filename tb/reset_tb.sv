// Reset test: every input but the clock unknown during reset, every output checked for x or z after release
`timescale 1ns / 1ps

module reset_tb;

    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [3:0]  d_even;
    logic [3:0]  d_odd;
    logic        bal_out;
    logic        tune_out;
    logic        reg_write;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;

    logic        clk_word;
    logic [15:0] reg_rdata;
    logic        bias_en;
    logic        cal;
    logic        tune;
    logic [1:0]  rate;
    logic [4:0]  boost;
    logic [4:0]  gm_trim;
    logic [4:0]  trim_even;
    logic [4:0]  trim_odd;
    logic [14:0] trim_det;
    logic [15:0] word;
    logic [2:0]  state;
    logic        busy;
    logic        locked;

    omera_ctrl dut (.*);

    always #2 clk_div = ~clk_div;

    localparam int OUTPUTS = 15;

    logic [OUTPUTS-1:0] unknown;
    logic [OUTPUTS-1:0] seen;
    int                 count;

    always_comb begin
        unknown[0]  = $isunknown(clk_word);
        unknown[1]  = $isunknown(reg_rdata);
        unknown[2]  = $isunknown(bias_en);
        unknown[3]  = $isunknown(cal);
        unknown[4]  = $isunknown(tune);
        unknown[5]  = $isunknown(rate);
        unknown[6]  = $isunknown(boost);
        unknown[7]  = $isunknown(gm_trim);
        unknown[8]  = $isunknown(trim_even);
        unknown[9]  = $isunknown(trim_odd);
        unknown[10] = $isunknown(trim_det);
        unknown[11] = $isunknown(word);
        unknown[12] = $isunknown(state);
        unknown[13] = $isunknown(busy);
        unknown[14] = $isunknown(locked);
    end

    initial begin
        rst_n     = 1'b0;
        d_even    = 'x;
        d_odd     = 'x;
        bal_out   = 'x;
        tune_out  = 'x;
        reg_write = 'x;
        reg_addr  = 'x;
        reg_wdata = 'x;
        seen      = '0;
        repeat (8) @(negedge clk_div);

        // release with the inputs driven, then watch every output through settle and into tuning
        d_even    = 4'h5;
        d_odd     = 4'ha;
        bal_out   = 1'b0;
        tune_out  = 1'b0;
        reg_write = 1'b0;
        reg_addr  = 5'd0;
        reg_wdata = 16'd0;
        rst_n     = 1'b1;
        repeat (1500) begin
            #0.5 seen |= unknown;
            @(negedge clk_div);
            seen |= unknown;
        end

        if (state != 3'd2 && state != 3'd3)
            $display("reset test did not reach tuning (state %0d)", state);
        count = $countones(seen);
        $display("unknown_outputs = %0d", count);
        if (count != 0) begin
            $display("unknown output mask %b (bit 0 clk_word ... bit 14 locked)", seen);
            $fatal(1, "outputs unknown after reset release");
        end
        $finish;
    end

endmodule
