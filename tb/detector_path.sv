// detector_cal behind the pin register and synchroniser that omera_ctrl puts around it
module detector_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  rate,
    input  logic        bal_out,
    output logic [14:0] trim_det,
    output logic        done,
    output logic        fail
);

    logic        decision;
    logic [14:0] trim;

    sync2 bal_sync (.clk(clk), .rst_n(rst_n), .d(bal_out), .q(decision));

    detector_cal calibration (
        .clk(clk), .rst_n(rst_n), .start(start), .rate(rate), .decision(decision),
        .trim(trim), .done(done), .fail(fail)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim_det <= 15'd0;
        else
            trim_det <= trim;

endmodule
