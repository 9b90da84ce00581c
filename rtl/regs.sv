// Register port on clk_word, read data one clk_word after the address (map in doc/registers.md)
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [1:0]  rate,
    output logic        rate_write,
    output logic        restart,
    output logic        clear_errors,
    output logic        prbs31,
    output logic [3:0]  scale,
    output logic [2:0]  read_step,
    // forced codes: boost, g, even, odd, detector
    output logic [4:0]  force_enable,
    output logic [4:0]  force_boost,
    output logic [4:0]  force_gm,
    output logic [4:0]  force_even,
    output logic [4:0]  force_odd,
    output logic [14:0] force_detector,

    input  logic [2:0]  state,
    input  logic        busy,
    input  logic        locked,
    input  logic [9:0]  flags,
    input  logic [15:0] errors,
    input  logic [4:0]  boost,
    input  logic [4:0]  gm_trim,
    input  logic [4:0]  trim_even,
    input  logic [4:0]  trim_odd,
    input  logic [14:0] trim_detector,
    input  logic [15:0] read_window
);

    localparam logic [4:0] RATE          = 5'h00;
    localparam logic [4:0] CONTROL       = 5'h01;
    localparam logic [4:0] STATUS        = 5'h02;
    localparam logic [4:0] FLAGS         = 5'h03;
    localparam logic [4:0] ERRORS        = 5'h04;
    localparam logic [4:0] BOOST         = 5'h05;
    localparam logic [4:0] GM_TRIM       = 5'h06;
    localparam logic [4:0] TRIM_EVEN     = 5'h07;
    localparam logic [4:0] TRIM_ODD      = 5'h08;
    localparam logic [4:0] TRIM_DETECTOR = 5'h09;
    localparam logic [4:0] WINDOW_SCALE  = 5'h0a;

    assign read_step = reg_addr[2:0];

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rate           <= 2'd0;
            rate_write     <= 1'b0;
            restart        <= 1'b0;
            clear_errors   <= 1'b0;
            prbs31         <= 1'b0;
            scale          <= 4'd4;
            force_enable   <= 5'd0;
            force_boost    <= 5'd0;
            force_gm       <= 5'd0;
            force_even     <= 5'd0;
            force_odd      <= 5'd0;
            force_detector <= 15'd0;
        end else begin
            rate_write   <= reg_write && reg_addr == RATE;
            restart      <= reg_write && reg_addr == CONTROL && reg_wdata[0];
            clear_errors <= reg_write && reg_addr == CONTROL && reg_wdata[1];

            if (reg_write)
                case (reg_addr)
                    RATE:          rate <= reg_wdata[1:0];
                    CONTROL:       prbs31 <= reg_wdata[2];
                    BOOST:         {force_enable[0], force_boost} <= {reg_wdata[15], reg_wdata[4:0]};
                    GM_TRIM:       {force_enable[1], force_gm} <= {reg_wdata[15], reg_wdata[4:0]};
                    TRIM_EVEN:     {force_enable[2], force_even} <= {reg_wdata[15], reg_wdata[4:0]};
                    TRIM_ODD:      {force_enable[3], force_odd} <= {reg_wdata[15], reg_wdata[4:0]};
                    TRIM_DETECTOR: {force_enable[4], force_detector} <= reg_wdata;
                    WINDOW_SCALE:  scale <= reg_wdata[3:0];
                    default: ;
                endcase
        end

    // reads
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= 16'd0;
        else if (reg_addr[4:3] == 2'b10)
            reg_rdata <= read_window;
        else
            case (reg_addr)
                RATE:          reg_rdata <= {14'd0, rate};
                CONTROL:       reg_rdata <= {13'd0, prbs31, 2'b00};
                STATUS:        reg_rdata <= {11'd0, locked, busy, state};
                FLAGS:         reg_rdata <= {6'd0, flags};
                ERRORS:        reg_rdata <= errors;
                BOOST:         reg_rdata <= {force_enable[0], 10'd0, boost};
                GM_TRIM:       reg_rdata <= {force_enable[1], 10'd0, gm_trim};
                TRIM_EVEN:     reg_rdata <= {force_enable[2], 10'd0, trim_even};
                TRIM_ODD:      reg_rdata <= {force_enable[3], 10'd0, trim_odd};
                TRIM_DETECTOR: reg_rdata <= {force_enable[4], trim_detector};
                WINDOW_SCALE:  reg_rdata <= {12'd0, scale};
                default:       reg_rdata <= 16'd0;
            endcase

endmodule
