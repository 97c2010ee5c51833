// Wake-up counter testbench
`timescale 1ns / 1ps

module wakeup_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sense = 1'b0;
    logic [7:0] limit = 8'd1;
    wire        wake;

    wakeup dut (.clk(clk), .rst_n(rst_n), .sense(sense), .limit(limit), .wake(wake));

    longint period_ns = 5000000;
    string  test = "limits";
    int     errors = 0;
    longint cycles = 0;
    longint wakes = 0;

    // reference model, stepped once a clock edge
    bit [1:0] m_rst;
    bit [1:0] m_sync;
    bit       m_last;
    bit [2:0] m_arm;
    int       m_count;
    bit       m_wake;

    task automatic model_reset();
        m_rst = 0;
        m_sync = 2'b11;
        m_last = 1'b1;
        m_arm = 0;
        m_count = 0;
        m_wake = 0;
    endtask

    task automatic model_edge(bit sense_now);
        bit in_reset = !m_rst[1];
        bit event_now = m_last && !m_sync[1];
        if (in_reset) begin
            m_sync = 2'b11;
            m_last = 1'b1;
            m_arm = 0;
            m_count = 0;
            m_wake = 0;
        end else begin
            m_wake = 0;
            if (m_arm[2] && event_now) begin
                if (limit != 0 && m_count + 1 == limit) begin
                    m_count = 0;
                    m_wake = 1;
                end else begin
                    m_count = (m_count + 1) % 256;
                end
            end
            m_last = m_sync[1];
            m_sync = {m_sync[0], !sense_now};
            m_arm = {m_arm[1:0], 1'b1};
        end
        m_rst = {m_rst[0], 1'b1};
    endtask

    // clock, and the model stepped on each rising edge with the input just before it
    always #(period_ns / 2) clk = !clk;

    always @(posedge clk) begin
        if (rst_n)
            model_edge(sense);
        cycles++;
    end

    always @(negedge rst_n) model_reset();

    // compare wake with the model in the middle of each low phase
    always @(negedge clk) begin
        if (wake !== m_wake) begin
            errors++;
            if (errors <= 10)
                $display("BENCH MISMATCH at cycle %0d: wake %b, model %b (test %s, limit %0d)", cycles, wake, m_wake,
                         test, limit);
        end
        if (wake === 1'b1)
            wakes++;
    end

    // stimulus helpers; sense and reset change a quarter period after a rising edge
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #(period_ns / 4);
    endtask

    task automatic restart(logic [7:0] new_limit, logic level);
        rst_n = 1'b0;
        sense = level;
        limit = new_limit;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(6);
    endtask

    task automatic pulse(int high, int low);
        sense = 1'b1;
        wait_cycles(high);
        sense = 1'b0;
        wait_cycles(low);
    endtask

    initial begin
        real period_arg;
        // the period may come in floating-point form (5e+06)
        if ($value$plusargs("period_ns=%f", period_arg))
            period_ns = longint'(period_arg);
        void'($value$plusargs("test=%s", test));
        model_reset();
        #(period_ns / 4);

        case (test)
            "reset_low": begin
                restart(8'd1, 1'b0);
                wait_cycles(20);
                if (wakes != 0) errors++;
            end
            "reset_high": begin
                restart(8'd1, 1'b1);
                wait_cycles(20);
                if (wakes != 0) errors++;
                sense = 1'b0;
                wait_cycles(4);
                pulse(2, 2);
                wait_cycles(4);
                if (wakes != 1) errors++;
            end
            "limits": begin
                // one period high and one low is the fastest train that every sample sees
                for (int value = 1; value < 256; value++) begin
                    restart(value[7:0], 1'b0);
                    repeat (2 * value) pulse(1, 1);
                    wait_cycles(4);
                end
                if (wakes != 2 * 255) errors++;
            end
            "limit_zero": begin
                restart(8'd0, 1'b0);
                repeat (300) pulse(2, 2);
                if (wakes != 0) errors++;
            end
            "glitch": begin
                restart(8'd2, 1'b0);
                pulse(2, 2);
                // a pulse of a fifth of a period between two edges reaches no flip-flop
                sense = 1'b1;
                #(period_ns / 5);
                sense = 1'b0;
                wait_cycles(4);
                pulse(2, 2);
                wait_cycles(4);
                if (wakes != 1) errors++;
            end
            "reset_mid": begin
                restart(8'd5, 1'b0);
                repeat (3) pulse(2, 2);
                rst_n = 1'b0;
                wait_cycles(2);
                rst_n = 1'b1;
                wait_cycles(6);
                repeat (4) pulse(2, 2);
                if (wakes != 0) errors++;
                pulse(2, 2);
                wait_cycles(4);
                if (wakes != 1) errors++;
            end
            "release": begin
                // an event at each cycle after the release; offsets 3 to 7 are counted
                for (int offset = 0; offset < 8; offset++) begin
                    rst_n = 1'b0;
                    sense = 1'b0;
                    limit = 8'd1;
                    wait_cycles(3);
                    rst_n = 1'b1;
                    wait_cycles(offset);
                    pulse(1, 1);
                    wait_cycles(6);
                end
                if (wakes != 5) errors++;
            end
            "reset_at_wake": begin
                restart(8'd1, 1'b0);
                pulse(1, 1);
                @(posedge wake);
                #(period_ns / 8);
                rst_n = 1'b0;
                wait_cycles(3);
                rst_n = 1'b1;
                wait_cycles(6);
                pulse(1, 1);
                wait_cycles(4);
                // the first pulse is cut by the reset before it is sampled
                if (wakes != 1) errors++;
            end
            "workload": begin
                // the power window: 40 events of two periods high and two low, ten wake pulses
                restart(8'd4, 1'b0);
                $display("FIGURE events_start_ns %0d", $time);
                repeat (40) pulse(2, 2);
                $display("FIGURE events_end_ns %0d", $time);
                wait_cycles(4);
                if (wakes != 10) errors++;
            end
            default: begin
                $display("BENCH FAIL: unknown test %s", test);
                $finish;
            end
        endcase

        $display("FIGURE cycles %0d", cycles);
        $display("test %s: %0d cycles, %0d wake pulses, %0d errors", test, cycles, wakes, errors);
        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

    // watchdog by cycle count
    always @(posedge clk)
        if (cycles > 2000000) begin
            $display("BENCH FAIL: watchdog at %0d cycles", cycles);
            $finish;
        end

endmodule
