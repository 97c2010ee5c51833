// Wake-up counter
module wakeup (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sense,
    input  wire [7:0] limit,
    output wire       wake
);

    wire clk_root;
    wire sense_n;
    wire rst_sync_n;
    wire [7:0] limit_n;

    // clock root and the conditioned, inverted sense input
    rulv_clkbuf_8 u_clk_root (.A(clk), .X(clk_root));
    rulv_stinv_1 u_schmitt (.A(sense), .Y(sense_n));

    // limit through hvt inverters: it is static, so the slowest and least leaky cell serves it
    rulv_invhvt_1 u_limit_0 (.A(limit[0]), .Y(limit_n[0]));
    rulv_invhvt_1 u_limit_1 (.A(limit[1]), .Y(limit_n[1]));
    rulv_invhvt_1 u_limit_2 (.A(limit[2]), .Y(limit_n[2]));
    rulv_invhvt_1 u_limit_3 (.A(limit[3]), .Y(limit_n[3]));
    rulv_invhvt_1 u_limit_4 (.A(limit[4]), .Y(limit_n[4]));
    rulv_invhvt_1 u_limit_5 (.A(limit[5]), .Y(limit_n[5]));
    rulv_invhvt_1 u_limit_6 (.A(limit[6]), .Y(limit_n[6]));
    rulv_invhvt_1 u_limit_7 (.A(limit[7]), .Y(limit_n[7]));
    wire [7:0] limit_q = ~limit_n;

    // reset synchroniser: asserted at once, released on a clock edge. Its last stage holds the
    // inverted level, which rulv_inv_4 drives to every other flip-flop.
    reg [1:0] rst_sync;
    always @(posedge clk_root or negedge rst_n)
        if (!rst_n)
            rst_sync <= 2'b11;
        else
            rst_sync <= {rst_sync[0], 1'b0};
    rulv_inv_4 u_rst_fanout (.A(rst_sync[1]), .Y(rst_sync_n));

    // synchroniser and edge detector, reset to the idle level of the inverted input
    reg [1:0] sense_sync;
    reg       sense_last;
    always @(posedge clk_root or negedge rst_sync_n)
        if (!rst_sync_n) begin
            sense_sync <= 2'b11;
            sense_last <= 1'b1;
        end else begin
            sense_sync <= {sense_sync[0], sense_n};
            sense_last <= sense_sync[1];
        end

    // a rising edge of sense is a falling edge of the inverted input
    wire event_seen = sense_last & ~sense_sync[1];

    // arm register: counting starts once the synchroniser holds the input's level
    reg [2:0] arm;
    always @(posedge clk_root or negedge rst_sync_n)
        if (!rst_sync_n)
            arm <= 3'b000;
        else
            arm <= {arm[1:0], 1'b1};

    // event counter and the one-cycle wake pulse
    reg [7:0] count;
    reg       wake_q;
    wire [8:0] next_count = {1'b0, count} + 9'd1;
    wire       reached = (limit_q != 8'd0) && (next_count == {1'b0, limit_q});
    always @(posedge clk_root or negedge rst_sync_n)
        if (!rst_sync_n) begin
            count  <= 8'd0;
            wake_q <= 1'b0;
        end else begin
            wake_q <= 1'b0;
            if (arm[2] && event_seen) begin
                if (reached) begin
                    count  <= 8'd0;
                    wake_q <= 1'b1;
                end else begin
                    count <= next_count[7:0];
                end
            end
        end

    rulv_buf_8 u_wake (.A(wake_q), .X(wake));

endmodule
