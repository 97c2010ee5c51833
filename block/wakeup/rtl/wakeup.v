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
    wire wake_q_out;

    // clock root and the conditioned, inverted sense input
    rulv_clkbuf_8 u_clk_root (.A(clk), .X(clk_root));
    rulv_stinv_1 u_schmitt (.A(sense), .Y(sense_n));

    // reset synchroniser: asserted at once, released on a clock edge
    reg [1:0] rst_sync;
    always @(posedge clk_root or negedge rst_n)
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    wire rst_sync_n = rst_sync[1];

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
    wire       reached = (limit != 8'd0) && (next_count == {1'b0, limit});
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

    rulv_buf_2 u_wake (.A(wake_q), .X(wake));

endmodule
