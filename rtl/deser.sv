// The 1:2: two clk_div groups of the demultiplexers into one 16-bit word, bit 0 the earliest
module deser (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        word_phase,
    input  logic [3:0]  d_even,
    input  logic [3:0]  d_odd,
    output logic [15:0] word
);

    logic [7:0] group;
    logic [7:0] first;

    // even slicer first within each pair
    always_comb
        for (int k = 0; k < 4; k++) begin
            group[2 * k]     = d_even[k];
            group[2 * k + 1] = d_odd[k];
        end

    // The word is written on the clk_div edge where clk_word falls (word_phase high), so the clk_word
    // domain samples it one whole clk_div period after it changes.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            first <= 8'd0;
            word  <= 16'd0;
        end else if (!word_phase) begin
            first <= group;
        end else begin
            word <= {group, first};
        end

endmodule
