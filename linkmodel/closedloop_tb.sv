// Closed-loop testbench top: omera_ctrl with the line's words taken from a queue that the model fills ahead.
module closedloop_tb #(parameter int DEPTH = 256);

    logic        clk_div;
    logic        rst_n;
    logic [3:0]  d_even;
    logic [3:0]  d_odd;
    logic        bal_out;
    logic        tune_out;
    logic        clk_word;
    logic        reg_write;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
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

    // {bal_out, d_odd, d_even} of the coming periods from the low bits up, and the place of the next
    bit [9 * DEPTH - 1:0]     queue;
    bit [$clog2(DEPTH) - 1:0] head;

    always @(negedge clk_div) begin
        {bal_out, d_odd, d_even} <= queue[9 * head +: 9];
        head <= head + 1'b1;
    end

    omera_ctrl ctrl (.*);

endmodule
