// Self-checking testbench of scofab_lockdet.

`timescale 1ns / 1ps

module scofab_lockdet_tb;

    logic       clk = 1'b1;
    logic       rst = 1'b1;
    logic       clear = 1'b0;
    logic       window_done = 1'b0;
    logic       matched = 1'b1;
    logic       early = 1'b0;
    logic [9:0] code = 10'd500;
    logic       settled;
    logic       lost;
    logic       rail;
    int         failures = 0;
    int         settles = 0;
    int         losses = 0;

    scofab_lockdet dut (.clk, .rst, .clear, .window_done, .matched, .early, .code, .settled, .lost, .rail);

    always #10 clk = ~clk;

    always @(negedge clk) begin
        #2;
        settles += settled;
        losses += lost;
    end

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // One window of 64 cycles with a number of sampler sign changes and a code excursion in its middle.
    task automatic window(input int changes, input int excursion, input bit counts_match);
        for (int i = 0; i < 64; i++) begin
            if (i < 2 * changes && i % 2 == 0)
                early = !early;
            code = (i == 30) ? 10'(500 + excursion) : 10'd500;
            window_done = i == 63;
            matched = counts_match;
            @(negedge clk);
            #1;
        end
        window_done = 1'b0;
    endtask

    task automatic expect_settles(input int count, input string what);
        @(negedge clk);
        #3;
        check(settles == count, $sformatf("%s: %0d settled windows, expected %0d", what, settles, count));
        settles = 0;
        losses = 0;
    endtask

    initial begin : stimulus
        repeat (2) @(negedge clk);
        #1;
        check(settled === 1'b0 && lost === 1'b0 && rail === 1'b0, "outputs after reset");
        rst = 1'b0;

        // LOCK
        window(dut.CHANGES, 0, 1'b1);
        expect_settles(0, "first window after reset, not whole");
        window(dut.CHANGES, 0, 1'b1);
        expect_settles(1, $sformatf("%0d sign changes, code steady, counts matched", dut.CHANGES));
        window(dut.CHANGES - 1, 0, 1'b1);
        expect_settles(0, $sformatf("%0d sign changes", dut.CHANGES - 1));
        window(0, 0, 1'b1);
        expect_settles(0, "no sign change");
        window(20, 0, 1'b1);
        expect_settles(1, "20 sign changes");
        window(20, 8, 1'b1);
        expect_settles(1, "code 8 LSB off");
        window(20, 9, 1'b1);
        expect_settles(0, "code 9 LSB off");
        window(20, -9, 1'b1);
        expect_settles(0, "code 9 LSB off the other way");
        window(20, 0, 1'b0);
        @(negedge clk);
        #3;
        check(losses == 0 && settles == 0, "one count miss is no loss of lock");
        window(20, 0, 1'b1);
        window(20, 0, 1'b0);
        @(negedge clk);
        #3;
        check(losses == 0, "misses apart are no loss of lock");
        window(20, 0, 1'b0);
        @(negedge clk);
        #3;
        check(losses == 1, "two misses running are a loss of lock");
        settles = 0;
        losses = 0;

        // CLEAR
        window(20, 0, 1'b1);
        clear = 1'b1;
        @(negedge clk);
        #1;
        clear = 1'b0;
        expect_settles(1, "window before the clear");
        window(20, 0, 1'b1);
        expect_settles(0, "window cut by the clear");
        window(20, 0, 1'b1);
        expect_settles(1, "whole window after the clear");

        // RAILS
        code = 10'd1023;
        @(negedge clk);
        #3;
        check(rail && lost, "code 1023 is a rail and a loss of lock");
        code = 10'd0;
        @(negedge clk);
        #3;
        check(rail && lost, "code 0 is a rail and a loss of lock");
        code = 10'd1;
        @(negedge clk);
        #3;
        check(!rail && !lost, "code 1 is no rail");

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end

endmodule
