// Self-checking testbench of scofab_ctrl around a simple ring, divider and sampler stimulus.

`timescale 1ns / 1fs

module scofab_ctrl_tb;

    localparam real PERIOD = 20.0;

    // STATES
    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] BIAS_WAIT = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] SLOPE = 4'd3;
    localparam logic [3:0] TRIM = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LOCKED = 4'd6;
    localparam logic [3:0] MOVE = 4'd7;
    localparam logic [3:0] FAILED = 4'd8;
    localparam logic [3:0] STANDBY = 4'd9;
    localparam logic [3:0] WAKE = 4'd10;

    logic        reference = 1'b1;
    logic        rst = 1'b0;
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic [2:0]  bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_read_data;
    logic [2:0]  band;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [4:0]  trim;
    logic        pump_off;
    logic        ring_enable;
    logic        settle;
    logic        divider_reset;
    logic [3:0]  p;
    logic        s;
    logic        lock;
    logic        calibration_failed;
    int          failures = 0;

    // The stub ring's expected trim codes are worked out at this Ktrim.
    scofab_ctrl #(.KTRIM(4096)) dut (
        .reference, .rst, .fb, .early, .bus_address, .bus_write_data, .bus_write, .bus_read_data, .band, .therm,
        .bin, .trim, .pump_off, .ring_enable, .settle, .divider_reset, .p, .s, .lock, .calibration_failed);

    always #(PERIOD / 2) reference = ~reference;

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    // RING, DIVIDER AND SAMPLER
    // The ring's ratio to the reference is set by band, code and a drift. With the pump on and fb within
    // pull of the reference, the proportional path is taken to hold the phase, so fb follows the reference
    // and the sampler leans to the frequency error, or dithers once that error is below about 4 LSB.
    real band_ratio [8];
    bit  plan_version = 1'b0;             // toggled whenever band_ratio is rewritten
    real drift = 1.0;
    real pull = 0.02;
    int  dither_period = 1;              // reference cycles between sampler sign changes in lock
    int  pins_code;
    int  ratio_n;
    real error;
    bit  pulled;

    function automatic int code_of(input logic [30:0] lines, input logic [4:0] low);
        int count = 0;
        for (int i = 0; i < 31; i++)
            count += lines[i];
        return 32 * count + low;
    endfunction

    always @(therm, bin, p, s, band, drift, pump_off, ring_enable, divider_reset, plan_version) begin
        pins_code = code_of(therm, bin);
        ratio_n = 2 * p + s;
        error = band_ratio[band] * (1.0 + 0.5 * (pins_code - 512) / 1024.0) * drift / (ratio_n > 0 ? ratio_n : 1)
                - 1.0;
        pulled = !pump_off && ring_enable && !divider_reset && error < pull && error > -pull;
    end

    initial begin : divider
        forever begin
            if (!ring_enable || divider_reset || band_ratio[band] == 0.0) begin
                fb = 1'b0;
                @(ring_enable or divider_reset or band);
            end else if (pulled) begin
                @(posedge reference);
                #0.3 fb = 1'b1;
                #(PERIOD / 2) fb = 1'b0;
            end else begin
                #(PERIOD / (1.0 + error) / 2.0) fb = ~fb;
            end
        end
    end

    logic [15:0] noise = 16'hace1;
    int          dither_count = 0;

    always @(posedge reference) begin
        noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        #0.5;
        if (!pulled) begin
            early = noise[0];
        end else if (error > 0.002 || error < -0.002) begin
            early = error > 0.0;
        end else begin
            dither_count = dither_count + 1 >= dither_period ? 0 : dither_count + 1;
            if (dither_count == 0)
                early = !early;
        end
    end

    // MONITORS
    // Sampled after each active edge, against the controls that were in force before it.
    bit         visited [16];
    int         aided_up = 0;
    int         aided_down = 0;
    int         coarse_steps = 0;
    int         halvings = 0;
    int         lock_cycles = 0;
    logic [3:0] last_gear = '0;
    logic [9:0] last_code = '0;
    logic       last_aid = 1'b0;
    logic       last_slow = 1'b0;
    logic       last_coarse = 1'b0;
    logic       last_matched = 1'b0;
    logic       last_hold = 1'b0;
    logic       last_load = 1'b0;
    bit         watching = 1'b0;
    int         wake_age = 0;                // samples since the wake release, counting the release
    bit         open_ring = 1'b0;            // pump expected off until a window matches
    logic [3:0] last_state = RESET;
    logic [3:0] state_before = RESET;
    logic       last_window = 1'b0;
    int         open_windows = 0;            // windows counted with the pump off in acquisition

    function automatic bit acquiring(input logic [3:0] state);
        return state == ACQUIRE || state == WAKE;
    endfunction

    always @(negedge reference) begin
        #2;
        wake_age = dut.state == WAKE ? wake_age + 1 : 0;

        // The pump is off from the start of acquisition after a search, and from any missed window, until
        // a window matches. A window that closes in the first cycle of a state is not taken.
        if (!acquiring(dut.state))
            open_ring = 1'b0;
        else if (!acquiring(last_state))
            open_ring = last_state == TRIM || (last_state == LOCKED && !last_matched);
        else if (last_window && last_state == state_before)
            open_ring = !last_matched;
        open_windows += acquiring(dut.state) && open_ring && dut.window_done;

        if (watching) begin
            visited[dut.state] = 1'b1;
            lock_cycles += lock;

            if (dut.gear > last_gear) begin
                halvings++;
                check(last_matched && !last_aid && !last_hold,
                      $sformatf("gear halved to %0d without the count matched", dut.gear));
            end

            if (last_aid && !last_load && !last_hold) begin
                if (last_slow) begin
                    aided_up += dut.code > last_code;
                    check(dut.code > last_code || dut.code == 10'd1023, "aided step up while fb is slow");
                end else begin
                    aided_down += dut.code < last_code;
                    check(dut.code < last_code || dut.code == 10'd0, "aided step down while fb is fast");
                end
                if (last_coarse && dut.code != 10'd1023 && dut.code != 10'd0) begin
                    coarse_steps++;
                    check(dut.code - last_code == 4 || last_code - dut.code == 4, "coarse aided step of 4 LSB");
                end
                check(dut.gear == 0, "gear held at 2^0 while aided");
            end

            check(lock === (dut.state == LOCKED), "lock pin follows the locked state");
            check(calibration_failed === (dut.state == FAILED), "failure pin follows the failed state");
            check(pump_off === !(dut.state == LOCKED ||
                                 (!open_ring && (dut.state == ACQUIRE || (dut.state == WAKE && wake_age > 2)))),
                  $sformatf("pump off outside acquisition, for two cycles after the wake release and while the ring is open, state %0d", dut.state));
            check(ring_enable === (dut.state != STANDBY),
                  "ring stopped in standby alone, and released on the falling edge that leaves it");
            check(settle === (dut.state == RESET || dut.state == BIAS_WAIT),
                  "bias filters bypassed in reset and bias wait alone");
        end
        last_gear = dut.gear;
        last_code = dut.code;
        last_aid = dut.integ_aid;
        last_slow = dut.slow;
        last_coarse = dut.integ_coarse;
        last_matched = dut.matched;
        last_hold = dut.integ_hold;
        last_load = dut.integ_load || dut.search_load;
        state_before = last_state;
        last_state = dut.state;
        last_window = dut.window_done;
    end

    task automatic forget();
        foreach (visited[i])
            visited[i] = 1'b0;
        aided_up = 0;
        aided_down = 0;
        coarse_steps = 0;
        halvings = 0;
        lock_cycles = 0;
        open_windows = 0;
    endtask

    // BUS AND WAITS
    task automatic write_register(input logic [2:0] where, input logic [15:0] value);
        @(posedge reference);
        bus_address = where;
        bus_write_data = value;
        bus_write = 1'b1;
        @(posedge reference);
        bus_write = 1'b0;
        @(negedge reference);
        #1;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [15:0] value);
        @(posedge reference);
        bus_address = where;
        @(posedge reference);
        value = bus_read_data;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (dut.state != wanted && cycles < limit) begin
            @(negedge reference);
            #1;
            cycles++;
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge reference);
        #1;
    endtask

    // BAND PLANS
    // Bands step by 1.2 with band 3 on the target at code 512, so each N has one relative slope.
    task automatic plan_centred(input int n);
        for (int b = 0; b < 8; b++)
            band_ratio[b] = n * (1.2 ** (3 - b));
        plan_version = !plan_version;
    endtask

    // The target lies at code 900 of band 3 and at code 100 of band 2, so neither settles in the middle half.
    task automatic plan_gap(input int n);
        for (int b = 0; b < 8; b++)
            band_ratio[b] = n * 0.84 * (1.2 ** (3 - b));
        band_ratio[3] = n / (1.0 + 0.5 * 388 / 1024.0);
        band_ratio[2] = n / (1.0 - 0.5 * 412 / 1024.0);
        plan_version = !plan_version;
    endtask

    // SCENARIOS
    initial begin : watchdog
        #5ms;
        $display("FAIL time-out");
        $finish;
    end

    initial begin : stimulus
        int          waited;
        int          trims [21];
        logic [15:0] value;
        logic [2:0]  held_band;
        logic [30:0] held_therm;
        logic [4:0]  held_bin;
        logic [4:0]  held_trim;
        logic [3:0]  held_gear;
        logic [9:0]  held_code;

        $timeformat(-9, 1, " ns", 0);
        plan_centred(20);

        // RESET
        #3 rst = 1'b1;
        cycles(3);
        check(dut.state == RESET && divider_reset && pump_off && ring_enable && settle && p == 4'd10 && s == 1'b0 &&
              band == 3'd0 && pins_code == 512 && trim == 5'd16 && !lock && !calibration_failed,
              "pins in reset");
        rst = 1'b0;
        watching = 1'b1;

        // COLD START AT N = 20
        forget();
        wait_state(LOCKED, 6000, waited);
        check(dut.state == LOCKED, "cold start reached lock");
        check(visited[BIAS_WAIT] && visited[SEARCH] && visited[SLOPE] && visited[TRIM] && visited[ACQUIRE] &&
              !visited[MOVE] && !visited[FAILED], "cold start passed bias wait, search, slope, trim and acquire");
        check(band == 3'd3 && trim == 5'd16, $sformatf("cold start chose band %0d and trim %0d", band, trim));
        check(dut.code >= 10'd500 && dut.code <= 10'd524, $sformatf("locked at code %0d", dut.code));
        check(halvings >= 11 && dut.gear == 4'd11, $sformatf("%0d halvings down to gear %0d", halvings, dut.gear));
        check(open_windows >= 1, $sformatf("%0d windows counted with the pump off", open_windows));
        $display("cold start to lock at N = 20 in %0d reference cycles", waited + 3);

        // REFUSED N
        write_register(3'd1, 16'd25);
        write_register(3'd1, 16'd11);
        read_register(3'd6, value);
        check(value[6] && value[4] && value[3:0] == LOCKED && p == 4'd10 && s == 1'b0,
              $sformatf("N = 25 and 11 refused while locked, status %h", value));
        read_register(3'd1, value);
        check(value == 16'd20, "last good N kept");

        // OVERRIDES
        write_register(3'd2, 16'd6);
        write_register(3'd3, 16'd1000);
        write_register(3'd4, 16'd3);
        write_register(3'd0, 16'h001d);
        cycles(2);
        check(band == 3'd6 && pins_code == 1000 && trim == 5'd3, "band, code and trim overridden");
        write_register(3'd0, 16'h0001);
        cycles(2);
        check(band == 3'd3 && trim == 5'd16 && pins_code >= 490 && pins_code <= 534, "overrides released");
        wait_state(LOCKED, 6000, waited);
        read_register(3'd7, value);
        check(value[9:0] == dut.code && value[13:10] == dut.gear, "code read-back");

        // STANDBY
        // Every code must hold while the ring is stopped, and a 3% drift is applied before the wake.
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        check(dut.state == STANDBY && !ring_enable && divider_reset && pump_off, "standby pins");
        held_band = band;
        held_therm = therm;
        held_bin = bin;
        held_trim = trim;
        held_gear = dut.gear;
        held_code = dut.code;
        drift = 1.03;
        for (int i = 0; i < 300; i++) begin
            cycles(1);
            check(band == held_band && therm == held_therm && bin == held_bin && trim == held_trim &&
                  dut.gear == held_gear && dut.code == held_code, "band, code, gear and trim held in standby");
        end

        // WAKE
        write_register(3'd0, 16'h0001);
        while (!ring_enable) begin
            check(divider_reset, "divider held while the ring is stopped");
            @(ring_enable or reference);
        end
        #0.1;
        check(ring_enable && divider_reset && !reference && dut.state == WAKE,
              "ring released on a falling edge, with the divider still held");
        @(posedge reference);
        #0.1;
        check(ring_enable && !divider_reset, "divider released on the next rising edge");
        wait_state(LOCKED, 6000, waited);
        check(dut.state == LOCKED && !visited[SEARCH] && !visited[SLOPE] && band == held_band,
              "relock after a 3% drift without a search");
        check(aided_down > 0 && coarse_steps == 0, $sformatf("%0d aided steps down, %0d coarse", aided_down,
              coarse_steps));
        $display("wake to lock after a 3%% drift in %0d reference cycles", waited);

        // WAKE FAR OFF
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        drift = 1.03 * 0.92;
        cycles(100);
        write_register(3'd0, 16'h0001);
        wait_state(LOCKED, 6000, waited);
        check(dut.state == LOCKED && !visited[SEARCH] && !visited[SLOPE] && band == held_band,
              "relock after an 8% drift without a search");
        check(aided_up > 0 && coarse_steps > 0 && open_windows >= 1,
              $sformatf("%0d aided steps up, %0d of them coarse, %0d windows with the pump off", aided_up,
                        coarse_steps, open_windows));
        $display("wake to lock after an 8%% drift in %0d reference cycles", waited);

        // LOSS OF LOCK
        forget();
        drift = drift * 1.04;
        wait_state(ACQUIRE, 300, waited);
        check(dut.state == ACQUIRE, "count miss is a loss of lock");
        wait_state(LOCKED, 6000, waited);
        check(dut.state == LOCKED && !visited[SEARCH] && aided_down > 0, "relock after a loss of lock");

        // WAKE AT A RAIL
        // A drift the band cannot follow sends the wake to a band move, still without a search.
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        drift = 0.75;
        cycles(50);
        write_register(3'd0, 16'h0001);
        wait_state(LOCKED, 8000, waited);
        check(dut.state == LOCKED && visited[MOVE] && visited[SLOPE] && !visited[SEARCH] && band == held_band - 1,
              $sformatf("wake at a rail moved to band %0d and relocked without a search", band));
        drift = 1.0;

        // N CHANGED WHILE LOCKED
        // A new N goes straight to a search with the move count cleared, in both directions.
        forget();
        plan_centred(20);
        for (int b = 0; b < 8; b++)
            band_ratio[b] = 36.0 / (1.2 ** b);
        plan_version = !plan_version;
        write_register(3'd1, 16'd12);
        wait_state(LOCKED, 8000, waited);
        check(dut.state == LOCKED && band == 3'd6 && !visited[MOVE] && !visited[BIAS_WAIT],
              $sformatf("N = 20 to 12 while locked relocked in band %0d without a move", band));
        forget();
        write_register(3'd1, 16'd20);
        wait_state(LOCKED, 8000, waited);
        check(dut.state == LOCKED && band == 3'd3 && !visited[MOVE] && !visited[FAILED],
              $sformatf("N = 12 to 20 while locked relocked in band %0d without a move", band));
        write_register(3'd1, 16'd20);
        wait_state(SEARCH, 10, waited);
        check(dut.state == SEARCH, "rewriting the same N starts a search");

        // ONE TRIM CODE OVER N
        // Every N gets bands of one relative slope, so the fb slope count and the trim code must not change.
        for (int n = 12; n <= 20; n++) begin
            plan_centred(n);
            write_register(3'd1, 16'(n));
            wait_state(ACQUIRE, 3000, waited);
            trims[n] = trim;
            check(dut.state == ACQUIRE && p == 4'(n / 2) && s == 1'(n % 2) && band == 3'd3,
                  $sformatf("N = %0d reached acquisition in band %0d with p %0d s %0d", n, band, p, s));
            check(trim == 5'd16, $sformatf("N = %0d gave trim %0d for one relative slope", n, trim));
        end

        // MOVES AND FAILURE
        // The target sits outside the middle half in both bands around it, so the loop moves twice and fails.
        forget();
        plan_gap(20);
        write_register(3'd1, 16'd20);
        wait_state(FAILED, 20000, waited);
        check(dut.state == FAILED && calibration_failed && dut.moves == 2'd2 && lock_cycles == 0,
              $sformatf("two moves then failed, state %0d, moves %0d, %0d cycles locked", dut.state, dut.moves,
                        lock_cycles));
        cycles(500);
        check(dut.state == FAILED && lock_cycles == 0 && pump_off, "failed holds without lock");
        read_register(3'd6, value);
        check(value[5] && !value[4], "status shows the calibration failure");

        // ACQUIRE TIME-OUT
        // A sampler that changes sign about once a window never meets the lock rule, so acquisition times out.
        write_register(3'd1, 16'd20);
        cycles(10);
        check(dut.state == FAILED, "a new N does not leave the failed state");
        forget();
        plan_centred(20);
        dither_period = 64;
        write_register(3'd0, 16'h0000);
        write_register(3'd0, 16'h0001);
        wait_state(ACQUIRE, 3000, waited);
        wait_state(MOVE, 5000, waited);
        check(dut.state == MOVE && waited >= 64 * 64 && waited <= 66 * 64 && lock_cycles == 0,
              $sformatf("acquisition timed out after %0d cycles", waited));
        dither_period = 1;

        // NO BAND FAST OR SLOW ENOUGH
        // A move past band 0 or band 7 enters failed at once, with the end band read back.
        for (int side = 0; side < 2; side++) begin
            forget();
            for (int b = 0; b < 8; b++)
                band_ratio[b] = side == 0 ? 20.0 * 0.6 / (1.2 ** b) : 20.0 * 1.5 * (1.2 ** (7 - b));
            plan_version = !plan_version;
            write_register(3'd0, 16'h0000);
            write_register(3'd0, 16'h0001);
            wait_state(FAILED, 8000, waited);
            read_register(3'd6, value);
            check(dut.state == FAILED && dut.moves == 2'd0 && value[9:7] == (side == 0 ? 3'd0 : 3'd7) &&
                  value[5] && lock_cycles == 0,
                  $sformatf("a ring too %s failed at once in band %0d after %0d moves", side == 0 ? "slow" : "fast",
                            value[9:7], dut.moves));
            read_register(3'd7, value);
            check(value[9:0] == (side == 0 ? 10'd1023 : 10'd0), $sformatf("code %0d at the rail", value[9:0]));
        end

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end

endmodule
