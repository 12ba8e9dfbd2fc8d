// Self-checking testbench of scofab_trim.

`timescale 1ns / 1ps

module scofab_trim_tb;

    localparam int KTRIM = 4096;
    localparam int FIXED = 16;

    logic        clk = 1'b1;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    logic [11:0] slope = '0;
    logic [4:0]  trim;
    logic        done;
    int          failures = 0;

    scofab_trim #(.KTRIM(KTRIM), .FIXED(FIXED)) dut (.clk, .rst, .start, .slope, .trim, .done);

    always #10 clk = ~clk;

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Reference rule in real arithmetic: pump units round(KTRIM / slope), less the fixed units, clamped.
    function automatic int expected(input int count);
        real units;
        int  code;
        if (count == 0)
            return 31;
        units = $floor(real'(KTRIM) / count + 0.5);
        code = int'(units) - FIXED;
        return code < 0 ? 0 : code > 31 ? 31 : code;
    endfunction

    task automatic run(input int count, output int code, output int cycles);
        slope = count[11:0];
        @(negedge clk);
        #1;
        start = 1'b1;
        @(negedge clk);
        #1;
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 20) begin
            @(negedge clk);
            #1;
            cycles++;
        end
        code = trim;
    endtask

    initial begin : stimulus
        int code;
        int cycles;
        int first;

        repeat (2) @(negedge clk);
        #1;
        check(trim === 5'd16 && done === 1'b0, "trim 16 after reset");
        rst = 1'b0;

        // KNOWN ANSWERS
        run(128, code, cycles);
        check(code == 16, $sformatf("slope 128 gave %0d, expected 16 (32 units)", code));
        check(cycles == 6, $sformatf("trim took %0d cycles", cycles));
        run(256, code, cycles);
        check(code == 0, $sformatf("slope 256 gave %0d, expected 0 (16 units)", code));
        run(160, code, cycles);
        check(code == 10, $sformatf("slope 160 gave %0d, expected 10 (25.6 units)", code));
        run(90, code, cycles);
        check(code == 30, $sformatf("slope 90 gave %0d, expected 30 (45.5 units, rounded up)", code));
        run(80, code, cycles);
        check(code == 31, $sformatf("slope 80 gave %0d, expected 31 (51.2 units, clamped)", code));
        run(600, code, cycles);
        check(code == 0, $sformatf("slope 600 gave %0d, expected 0 (6.8 units, clamped)", code));
        run(0, code, cycles);
        check(code == 31, $sformatf("slope 0 gave %0d, expected 31", code));

        // EVERY SLOPE
        for (int count = 0; count < 4096; count++) begin
            run(count, code, cycles);
            check(code == expected(count), $sformatf("slope %0d gave %0d, expected %0d", count, code, expected(count)));
        end

        // SCALING
        // A slope twice as steep must ask for half the pump units, so a doubled or halved rule shows here.
        run(100, first, cycles);
        run(200, code, cycles);
        check(FIXED + first == 41 && FIXED + code == 20, $sformatf("units %0d and %0d for slopes 100 and 200",
              FIXED + first, FIXED + code));

        // HELD
        slope = 12'd90;
        repeat (10) @(negedge clk);
        #1;
        check(trim == expected(200), "code held without a start");

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end

endmodule
