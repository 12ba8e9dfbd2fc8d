// Self-checking testbench of scofab_search.

`timescale 1ns / 1fs

module scofab_search_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b1;
    logic        rst = 1'b0;
    logic        fb;
    logic        restart = 1'b0;
    logic        search = 1'b0;
    logic        slope = 1'b0;
    logic [11:0] count;
    logic        window_done;
    logic        counted;
    logic        matched;
    logic        slow;
    logic        far;
    logic [2:0]  band;
    logic [9:0]  code;
    logic        load;
    logic        done;
    logic [11:0] slope_count;
    int          failures = 0;

    scofab_search dut (.clk, .rst, .fb, .restart, .search, .slope, .count, .window_done, .counted, .matched,
                       .slow, .far, .band, .code, .load, .done, .slope_count);

    always #(PERIOD / 2) clk = ~clk;

    // RING AND DIVIDER
    // The ring runs at a multiple of the reference set by its band and by the code last loaded, and the
    // divider passes every edge when divide is 1.
    real    band_ratio [8];
    real    ratio = 1.0;              // ring frequency over the reference, for direct stimulus
    bit     by_band = 1'b0;
    int     divide = 1;
    int     ring_count = 0;
    logic   ring = 1'b0;
    logic   ring_on = 1'b0;
    logic [9:0] loaded_code = 10'd512;

    function automatic real ring_ratio();
        if (!by_band)
            return ratio;
        return band_ratio[band] * (1.0 + 0.5 * (real'(loaded_code) - 512.0) / 1024.0);
    endfunction

    always @(negedge clk)
        if (load)
            loaded_code <= code;

    initial begin : ring_oscillator
        forever begin
            if (!ring_on) begin
                ring = 1'b0;
                @(posedge ring_on);
            end
            #(PERIOD / ring_ratio() / 2.0) ring = ~ring;
        end
    end

    logic divided = 1'b0;

    always @(posedge ring) begin
        ring_count = ring_count + 1 >= divide ? 0 : ring_count + 1;
        divided <= ring_count < divide / 2;
    end

    assign fb = divide == 1 ? ring : divided;

    // CHECKS
    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    task automatic next_window(output int value);
        do
            @(negedge clk);
        while (!window_done);
        #1;
        value = count;
    endtask

    task automatic start_counting();
        @(negedge clk);
        #1;
        restart = 1'b1;
        @(negedge clk);
        #1;
        restart = 1'b0;
    endtask

    // Every window must read the whole edges that fall in it, rounded either way, and the mean must
    // converge on the exact count.
    task automatic count_windows(input real expected, input int windows, input string what);
        int  value;
        real total = 0.0;
        start_counting();
        for (int i = 0; i < windows; i++) begin
            next_window(value);
            total += value;
            check(value >= $floor(expected) - 0.001 && value <= $ceil(expected) + 0.001,
                  $sformatf("%s: window %0d read %0d, expected %f", what, i, value, expected));
        end
        check(total / windows > expected - 1.5 / windows && total / windows < expected + 1.5 / windows,
              $sformatf("%s: mean %f, expected %f", what, total / windows, expected));
    endtask

    task automatic check_flags(input real fraction, input bit want_matched, input bit want_slow, input bit want_far,
                               input string what);
        int value;
        ratio = fraction;
        start_counting();
        next_window(value);
        next_window(value);
        check(matched === want_matched && slow === want_slow && far === want_far,
              $sformatf("%s: count %0d matched %b slow %b far %b", what, value, matched, slow, far));
    endtask

    task automatic run_search(input int ratio_n, output logic [2:0] found, output int cycles);
        divide = ratio_n;
        by_band = 1'b1;
        @(negedge clk);
        #1;
        search = 1'b1;
        @(negedge clk);
        #1;
        search = 1'b0;
        cycles = 1;
        while (!done) begin
            @(negedge clk);
            #1;
            cycles++;
        end
        found = band;
    endtask

    task automatic run_slope(output int value);
        @(negedge clk);
        #1;
        slope = 1'b1;
        @(negedge clk);
        #1;
        slope = 1'b0;
        while (!done) begin
            @(negedge clk);
            #1;
        end
        value = slope_count;
    endtask

    // A hung step fails the bench instead of running on.
    initial begin : watchdog
        #2ms;
        $display("FAIL time-out");
        $finish;
    end

    initial begin : stimulus
        logic [2:0] found;
        int         cycles;
        int         value;
        real        exact;

        $timeformat(-9, 1, " ns", 0);
        for (int b = 0; b < 8; b++)
            band_ratio[b] = 36.0 / (1.2 ** b);

        // RESET
        #1 rst = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        check(count === 12'd0 && !counted && !window_done && band === 3'd0 && code === 10'd512 && !load && !done,
              "outputs after reset");
        rst = 1'b0;
        ring_on = 1'b1;

        // COUNTS ACROSS THE CROSSING
        for (int phase = 0; phase < 4; phase++) begin
            ring_on = 1'b0;
            #(0.37 + 4.9 * phase);
            ring_on = 1'b1;
            count_windows(64.0, 4, $sformatf("fb at the reference, start %0d", phase));
        end
        ratio = 65.0 / 64.0;
        count_windows(65.0, 6, "fb one count fast");
        ratio = 63.0 / 64.0;
        count_windows(63.0, 6, "fb one count slow");
        ratio = 1.0 + 1.0 / 640.0;
        count_windows(64.1, 20, "fb edges sliding across the sampling edge");
        ratio = 1.0 - 1.0 / 896.0;
        count_windows(64.0 - 64.0 / 896.0, 20, "fb edges sliding the other way");
        ratio = 3.2;
        count_windows(204.8, 10, "fb at 160 MHz");

        // RING AT 12 AND 20 TIMES THE REFERENCE
        // The divider model brings the ring down to fb, so a matched loop counts 64 fb edges, which is
        // 64 N ring periods.
        for (int n = 12; n <= 20; n += 8) begin
            divide = n;
            ratio = n;
            count_windows(64.0, 4, $sformatf("ring at %0d times the reference", n));
            ratio = n * 65.0 / 64.0;
            count_windows(65.0, 4, $sformatf("ring at %0d times the reference, one count fast", n));
            ratio = n * 63.0 / 64.0;
            count_windows(63.0, 4, $sformatf("ring at %0d times the reference, one count slow", n));
        end
        divide = 1;

        // FLAGS
        check_flags(1.0, 1'b1, 1'b0, 1'b0, "matched");
        check_flags(65.0 / 64.0, 1'b0, 1'b0, 1'b0, "one count fast");
        check_flags(63.0 / 64.0, 1'b0, 1'b1, 1'b0, "one count slow");
        check_flags(67.0 / 64.0, 1'b0, 1'b0, 1'b0, "three counts fast, within 5%");
        check_flags(68.0 / 64.0, 1'b0, 1'b0, 1'b1, "four counts fast, past 5%");
        check_flags(61.0 / 64.0, 1'b0, 1'b1, 1'b0, "three counts slow, within 5%");
        check_flags(60.0 / 64.0, 1'b0, 1'b1, 1'b1, "four counts slow, past 5%");

        // BAND SEARCH
        // Bands step by 1.2 from 1800 MHz down, so 600, 700, 900 and 1000 MHz are nearest bands 6, 5, 4
        // and 3 at code 512 by more than two counts.
        run_search(12, found, cycles);
        check(found == 3'd6, $sformatf("N = 12 found band %0d", found));
        check(cycles >= 8 * 68 && cycles <= 8 * 72, $sformatf("search took %0d cycles", cycles));
        run_search(14, found, cycles);
        check(found == 3'd5, $sformatf("N = 14 found band %0d", found));
        run_search(18, found, cycles);
        check(found == 3'd4, $sformatf("N = 18 found band %0d", found));
        run_search(20, found, cycles);
        check(found == 3'd3, $sformatf("N = 20 found band %0d", found));
        check(loaded_code == 10'd512, "search ends at code 512");

        // A ratio of 10 puts the nearest band last, where the choice is made on the final window.
        run_search(10, found, cycles);
        check(found == 3'd7, $sformatf("a ratio of 10 found band %0d", found));

        // The same bands in the other order must give the mirrored choice.
        for (int b = 0; b < 8; b++)
            band_ratio[b] = 36.0 / (1.2 ** (7 - b));
        run_search(20, found, cycles);
        check(found == 3'd4, $sformatf("N = 20 with the bands reversed found band %0d", found));
        run_search(12, found, cycles);
        check(found == 3'd1, $sformatf("N = 12 with the bands reversed found band %0d", found));

        // NEAREST BY RATIO
        // Counts of 78 and 52 lie 14 and 12 from the target, but 78 is the nearer by ratio (1.22 against 1.23).
        for (int b = 0; b < 8; b++)
            band_ratio[b] = b <= 2 ? 20.0 * 78.0 / 64.0 * (1.5 ** (2 - b)) : 20.0 * 52.0 / 64.0 / (1.5 ** (b - 3));
        run_search(20, found, cycles);
        check(found == 3'd2, $sformatf("counts 78 and 52 found band %0d, expected 2", found));
        for (int b = 0; b < 8; b++)
            band_ratio[b] = b >= 5 ? 20.0 * 78.0 / 64.0 * (1.5 ** (b - 5)) : 20.0 * 52.0 / 64.0 / (1.5 ** (4 - b));
        run_search(20, found, cycles);
        check(found == 3'd5, $sformatf("counts 52 and 78 in the other order found band %0d, expected 5", found));

        // SLOPE
        for (int b = 0; b < 8; b++)
            band_ratio[b] = 36.0 / (1.2 ** b);
        run_search(20, found, cycles);
        run_slope(value);
        exact = 512.0 * 0.25 * band_ratio[3] / 20.0;
        check(value >= exact - 2.0 && value <= exact + 2.0,
              $sformatf("slope count %0d in band 3 at N = 20, expected %f", value, exact));
        check(loaded_code == 10'd768, "slope ends at code 768");
        run_search(12, found, cycles);
        run_slope(value);
        exact = 512.0 * 0.25 * band_ratio[6] / 12.0;
        check(value >= exact - 2.0 && value <= exact + 2.0,
              $sformatf("slope count %0d in band 6 at N = 12, expected %f", value, exact));

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end

endmodule
