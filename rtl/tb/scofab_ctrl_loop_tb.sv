// Self-checking closed-loop testbench of scofab_ctrl around the real-number models of the analog blocks.

`timescale 1ns / 1fs

`include "fit.svh"

module scofab_ctrl_loop_tb;

    localparam real PERIOD = 20.0;        // reference, ns
    localparam int  WINDOW = 64;          // count window, reference cycles
    localparam int  FIXED_UNITS = 16;     // pump units below trim 0
    localparam int  GRACE = 400;          // reference cycles after a disturbance before lock is judged again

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

    // NETS
    logic        ref_clk = 1'b0;
    logic        rst = 1'b0;
    logic        fb, early, earlyb, up, dn;
    logic [2:0]  bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_read_data;
    logic [2:0]  band;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [4:0]  trim;
    logic        pump_off, ring_enable, settle, divider_reset, lock, calibration_failed;
    logic [3:0]  program_count;
    logic        swallow;
    real         temperature = 27.0;
    real         vcm, ibt, ibn, idac, ring_current, vprop, vprop_aim, vprop_tau;
    real         phase, hertz_ring, gain, start, aim, tau;
    int          updates, code;
    real         current_scale = 1.0;    // ring current error that the calibration did not see

    // BLOCKS
    // The bias enable is tied high, because scofab_pll shares en between the bias and the ring's stop
    // switch, and standby must keep the bias up.
    scofab_bias_model #(.VCM(`FIT_VCM), .IBT(`FIT_IBT), .IBN(`FIT_IBN)) bias (
        .en(1'b1), .temperature(temperature), .vcm(vcm), .ibt(ibt), .ibn(ibn));

    scofab_pfdcp_model #(.IBT(`FIT_IBT), .ICP_ZERO(`FIT_ICP_ZERO), .ICP_STEP(`FIT_ICP_STEP), .RP(`FIT_RP),
                         .C2(`FIT_C2), .TR(`FIT_TR * 1e9)) pfdcp (
        .ref_clk(ref_clk), .fb(fb), .trim(trim), .off(pump_off), .ibt(ibt), .vcm(vcm), .up(up), .dn(dn),
        .vprop(vprop), .vprop_aim(vprop_aim), .vprop_tau(vprop_tau));

    scofab_bbpd_model #(.TE0(`FIT_TE0 * 1e9)) bbpd (.ref_clk(ref_clk), .fb(fb), .early(early), .earlyb(earlyb));

    scofab_dac_model #(.IBT(`FIT_IBT), .I0(`FIT_DAC_0), .I512(`FIT_DAC_512), .I1023(`FIT_DAC_1023)) dac (
        .therm(therm), .bin(bin), .ibt(ibt), .idac(idac), .code(code));

    real         ring_noise = 1.0;       // white current noise a reference cycle, so the ring's phase walks

    // The ring's restart and its loss of phase when the pump returns are fitted to the whole scofab_pll woken
    // at a few lock points. A wake run takes those of the nearest from plusargs. Every other run restarts as
    // the fit gives and loses nothing at the pump's return.
    real         ring_restart = `FIT_RESTART * 1e9;  // ns
    real         pump_loss = 0.0;                    // ns

    // The noise scales the current that reaches the ring past the offset sinks' shunt, so that the ring's
    // phase walks by the same step at every code and corner.
    always @* ring_current = idac * current_scale +
                             (idac * current_scale - `FIT_RING_SHUNT * ibn / `FIT_IBN) * (ring_noise - 1.0);

    scofab_vco_model #(.HZ(`FIT_RING_HZ), .IREF(`FIT_RING_AMPS), .EXPONENT(`FIT_RING_EXPONENT),
                       .BAND_STEP(`FIT_BAND_STEP), .GM(`FIT_GM), .SHUNT(`FIT_RING_SHUNT), .IBN(`FIT_IBN)) vco (
        .idac(ring_current), .vprop(vprop), .vprop_aim(vprop_aim), .vprop_tau(vprop_tau), .vcm(vcm),
        .band(band), .en(ring_enable), .restart(ring_restart), .pump_off(pump_off), .loss(pump_loss), .ibn(ibn),
        .temperature(temperature), .phase(phase), .hertz(hertz_ring),
        .gain(gain), .start(start), .aim(aim), .tau(tau), .updates(updates));

    // The divider model reads the ring's phase from the time of the last update it has seen. A ring update in
    // the time step of the divider's release could reach it after the release, and it would then count from a
    // stale time. Its reset is therefore released 1 ps after the logic's edge, once such an update is in.
    logic divider_held;

    always @(divider_reset) divider_held <= #0.001 divider_reset;

    scofab_divider_model #(.RETIME(`FIT_RETIME * 1e9)) divider (
        .phase(phase), .hertz(hertz_ring), .gain(gain), .start(start), .aim(aim), .tau(tau), .updates(updates),
        .p(program_count), .s(swallow), .rst(divider_held), .fb(fb));

    scofab_ctrl dut (
        .reference(ref_clk), .rst, .fb, .early, .bus_address, .bus_write_data, .bus_write, .bus_read_data, .band,
        .therm, .bin, .trim, .pump_off, .ring_enable, .settle, .divider_reset, .p(program_count), .s(swallow),
        .lock, .calibration_failed);

    // REFERENCE
    // Rising edges at FIRST + k PERIOD + jump, so a phase jump moves every later edge, with seeded white
    // jitter on each edge. A noiseless loop at its finest gear can leave the sampler on one side for most
    // of a window, which no real reference and detector allow.
    localparam real FIRST = 100.0;

    real    jump = 0.0;
    longint edge_index = 0;
    real    last_rise = -1.0;
    int     jitter_fs = 2000;              // rms
    int     ring_jitter_fs = 3000;         // rms step of the ring's phase walk a reference cycle
    int     seed = 1;
    int     ring_seed;

    function automatic real edge_time(input longint index);
        return FIRST + index * PERIOD + jump;
    endfunction

    initial begin
        forever begin
            #(edge_time(edge_index) + $dist_normal(seed, 0, jitter_fs) * 1e-6 - $realtime);
            ref_clk = 1'b1;
            last_rise = $realtime;
            #(PERIOD / 2);
            ref_clk = 1'b0;
            edge_index = edge_index + 1;
        end
    end

    // RING NOISE
    // The ring's own noise is a random walk of its phase, which the loop removes at about g a cycle. A step
    // of 3 ps rms a reference cycle leaves 5 ps rms of phase error at g = 0.2, the ring's share of the
    // jitter budget. The current changes once a cycle, just after the reference's rising edge.
    always @(posedge ref_clk) begin
        #0.5;
        if (ring_jitter_fs > 0)
            ring_noise = 1.0 + $dist_normal(ring_seed, 0, ring_jitter_fs) * 1e-6 / (`FIT_RING_EXPONENT * PERIOD);
    end

    // CHECKS
    string test_case;
    string dump_file;                     // VCD of scofab_ctrl over the gathered windows of a quiet lock
    int    failures = 0;
    int    checked = 0;

    task automatic check(input bit good, input string what);
        checked++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s at %0t", test_case, what, $realtime);
        end
    endtask

    // RING MODEL
    // The same law as the ring and DAC models, for the counts and codes that each case expects.
    function automatic real dac_amps(input real value);
        if (value < 512.0)
            return `FIT_DAC_0 + (`FIT_DAC_512 - `FIT_DAC_0) * value / 512.0;
        return `FIT_DAC_512 + (`FIT_DAC_1023 - `FIT_DAC_512) * (value - 512.0) / 511.0;
    endfunction

    function automatic real ring_hertz(input int which, input real value);
        return `FIT_RING_HZ * ((dac_amps(value) * current_scale - `FIT_RING_SHUNT) / `FIT_RING_AMPS) **
               `FIT_RING_EXPONENT /
               (1.0 + `FIT_BAND_STEP * which);
    endfunction

    function automatic real slope_expected(input int which, input int ratio);
        return 8.0 * WINDOW * PERIOD * 1e-9 * (ring_hertz(which, 768) - ring_hertz(which, 256)) / ratio;
    endfunction

    function automatic int trim_expected(input real slope);
        int units = int'($floor(dut.KTRIM / slope + 0.5)) - FIXED_UNITS;
        return units < 0 ? 0 : units > 31 ? 31 : units;
    endfunction

    // Current scale that puts a band's code 512 on N times the reference
    function automatic real scale_for(input int which, input int ratio);
        real wanted = ratio * 50e6 * (1.0 + `FIT_BAND_STEP * which) / `FIT_RING_HZ;
        return (wanted ** (1.0 / `FIT_RING_EXPONENT) * `FIT_RING_AMPS + `FIT_RING_SHUNT) / dac_amps(512);
    endfunction

    // FB PERIOD, PHASE AND COUNT
    // Every fb period must hold N ring cycles. fb rises RETIME after the ring edge that raised it, and the
    // ring may change in between, so the ring's last few segments are kept and the phase is read at the
    // edge itself. The phase error is fb minus the last reference edge, wrapped to half a period.
    localparam int  SEGMENTS = 8;
    localparam real RETIME = `FIT_RETIME * 1e9;

    real segment_time [SEGMENTS];
    real segment_phase [SEGMENTS];
    real segment_hertz [SEGMENTS];
    real segment_gain [SEGMENTS];
    real segment_start [SEGMENTS];
    real segment_aim [SEGMENTS];
    real segment_tau [SEGMENTS];
    int  segment_last = 0;
    real counted_phase = 0.0, phase_error = 0.0;
    bit  counting = 1'b0;
    int  fb_edges = 0;
    int  ratio_now;
    int  ratio_before;                     // N before the last change of the divider's pins
    real ratio_changed = -1.0;
    int  ratio_counted;                    // N that the divider took at the last fb edge
    real window_worst = 0.0;               // largest phase error in the logic's count window, ns
    bit  gathering = 1'b0;                 // phase statistics of a quiet lock
    int  gathered = 0;
    real phase_sum = 0.0, phase_square = 0.0;

    assign ratio_now = 2 * program_count + swallow;

    always @(ratio_now) begin
        ratio_before = ratio_counted;
        ratio_changed = $realtime;
    end

    initial
        for (int i = 0; i < SEGMENTS; i++)
            segment_time[i] = -1.0;

    always @(updates) begin
        segment_last = (segment_last + 1) % SEGMENTS;
        segment_time[segment_last] = $realtime;
        segment_phase[segment_last] = phase;
        segment_hertz[segment_last] = hertz_ring;
        segment_gain[segment_last] = gain;
        segment_start[segment_last] = start;
        segment_aim[segment_last] = aim;
        segment_tau[segment_last] = tau;
    end

    function automatic real ring_phase_at(input real moment);
        int i;
        i = segment_last;
        for (int back = 0; back < SEGMENTS; back++) begin
            if (segment_time[i] >= 0.0 && segment_time[i] <= moment)
                return segment_phase[i] + scofab_phase_pkg::advance(segment_hertz[i], segment_gain[i],
                           segment_start[i], segment_aim[i], segment_tau[i], moment - segment_time[i]);
            i = i == 0 ? SEGMENTS - 1 : i - 1;
        end
        return -1.0;
    endfunction

    always @(posedge divider_held) counting = 1'b0;

    always @(posedge fb) begin
        real now_phase, error;
        now_phase = ring_phase_at($realtime - RETIME);
        if (now_phase < 0.0)
            counting = 1'b0;
        else if (counting && (now_phase - counted_phase < ratio_counted - 0.01 ||
                              now_phase - counted_phase > ratio_counted + 0.01))
            check(1'b0, $sformatf("fb period of %.3f ring cycles, N = %0d", now_phase - counted_phase,
                                  ratio_counted));
        counted_phase = now_phase;
        ratio_counted = $realtime - RETIME >= ratio_changed ? ratio_now : ratio_before;
        counting = now_phase >= 0.0;
        fb_edges++;
        error = $realtime - last_rise;
        phase_error = error > PERIOD / 2 ? error - PERIOD : error;
        window_worst = phase_error > window_worst ? phase_error : -phase_error > window_worst ? -phase_error :
                       window_worst;
        if (gathering) begin
            gathered++;
            phase_sum += phase_error;
            phase_square += phase_error * phase_error;
        end
    end

    // LOCK, PUMP AND CODE
    // Lock is judged by the testbench's own count over windows that end on the reference's falling edge,
    // away from the fb edges of a locked loop, and by the phase error of every fb edge.
    int  quiet = 0;                        // cycles since the last disturbance
    int  window_cycles = 0;
    int  window_start = 0;
    int  lock_cycles = 0;
    int  failed_lock = 0;
    int  slips = 0;                        // testbench windows in acquisition that did not count 64
    int  bypassed = 0;                     // cycles with settle not low
    int  bypassed_wait = 0;                // bias wait cycles with settle high
    bit  tracing = 1'b0;
    bit  visited [16];
    bit  was_locked = 1'b0;

    always @(negedge ref_clk) begin
        #2;
        quiet++;
        visited[dut.state] = 1'b1;
        lock_cycles += lock;
        check(lock === (dut.state == LOCKED), "lock pin follows the locked state");
        check(calibration_failed === (dut.state == FAILED), "failure pin follows the failed state");
        check(settle === (dut.state == RESET || dut.state == BIAS_WAIT),
              $sformatf("settle %b in state %0d", settle, dut.state));
        bypassed += settle !== 1'b0;
        bypassed_wait += settle === 1'b1 && dut.state == BIAS_WAIT;
        if (calibration_failed && lock)
            failed_lock++;
        check(pump_off === 1'b1 || dut.state == ACQUIRE || dut.state == LOCKED || dut.state == WAKE,
              $sformatf("pump on in state %0d", dut.state));
        if (!rst && !$isunknown(therm) && !$isunknown(bin))
            check(code >= 0 && code <= 1023, $sformatf("DAC code %0d", code));
        if (lock && !was_locked)
            check(phase_error < 1.0 && phase_error > -1.0,
                  $sformatf("lock declared with a phase error of %.3f ns", phase_error));
        else if (lock && quiet > GRACE)
            check(phase_error < 1.0 && phase_error > -1.0,
                  $sformatf("lock held with a phase error of %.3f ns", phase_error));
        was_locked = lock;
        window_cycles++;
        if (window_cycles == WINDOW) begin
            if (tracing)
                $display("T %.1f state %0d band %0d code %0d gear %0d trim %0d count %0d edges %0d error %.3f vprop %.3f moves %0d",
                         $realtime, dut.state, band, dut.code, dut.gear, trim, dut.count, fb_edges - window_start,
                         phase_error, vprop - vcm, dut.moves);
            if (lock && quiet > GRACE + WINDOW)
                check(fb_edges - window_start == WINDOW,
                      $sformatf("lock claimed over a window of %0d fb edges", fb_edges - window_start));
            if ((dut.state == ACQUIRE || dut.state == WAKE) && fb_edges - window_start != WINDOW)
                slips++;
            window_cycles = 0;
            window_start = fb_edges;
        end
    end

    always @(up, dn)
        if (up === 1'b1 && dn === 1'b1)
            check(1'b0, "UP and DN high together");

    // LOCK RULE
    // Sampler sign changes in each of the logic's count windows. The lock detector judges a window on the
    // falling edge after its window_done, and a window counted with the pump on while fb strays more than
    // 1 ns must not come out settled. A window that matches and meets the rule's count while the detector's
    // statistics were cleared in it is not judged, so the check reads the detector's own verdict. The
    // fewest changes of a window wholly locked at the finest gear and the most of a window off lock show
    // the rule's margin on both sides.
    int   sign_changes = 0;
    logic last_early = 1'b0;
    bit   window_pumped = 1'b1;           // pump on for the whole window
    bit   window_locked = 1'b1;           // locked at the finest gear for the whole window, and quiet
    int   fewest_locked = 1000;
    int   most_off_lock = -1;
    int   locked_windows = 0;
    int   short_windows = 0;              // locked windows below the rule's count
    int   short_run = 0;
    int   longest_short = 0;              // most locked windows running below the rule's count
    event window_counted;
    bit   judged_off_lock = 1'b0;         // the window just counted was off lock and is judged now
    real  judged_worst = 0.0;
    int   judged_changes = 0;

    always @(negedge ref_clk) begin
        sign_changes += early !== last_early;
        last_early = early;
        window_pumped &= pump_off === 1'b0;
        window_locked &= dut.state == LOCKED && dut.gear == dut.finest && quiet > GRACE;
        #2;
        if (judged_off_lock)
            check(!dut.lockdet.settled, $sformatf("a window %.3f ns off lock with %0d sign changes was taken as settled",
                                                  judged_worst, judged_changes));
        judged_off_lock = 1'b0;
        if (dut.window_done) begin
            if (tracing)
                $display("W %.1f state %0d code %0d gear %0d count %0d changes %0d worst %.3f", $realtime, dut.state,
                         dut.code, dut.gear, dut.count, sign_changes, window_worst);
            if (window_locked) begin
                locked_windows++;
                short_windows += sign_changes < dut.lockdet.CHANGES;
                short_run = sign_changes < dut.lockdet.CHANGES ? short_run + 1 : 0;
                longest_short = short_run > longest_short ? short_run : longest_short;
                fewest_locked = sign_changes < fewest_locked ? sign_changes : fewest_locked;
            end
            if ((dut.state == ACQUIRE || dut.state == WAKE) && window_pumped && window_worst > 1.0) begin
                most_off_lock = sign_changes > most_off_lock ? sign_changes : most_off_lock;
                judged_off_lock = 1'b1;
                judged_worst = window_worst;
                judged_changes = sign_changes;
            end
            -> window_counted;
            sign_changes = 0;
            window_worst = 0.0;
            window_pumped = 1'b1;
            window_locked = 1'b1;
        end
    end

    final
        $display("RULE %0d changes: fewest %0d in %0d windows locked at the finest gear (%0d below), most %0d off lock",
                 dut.lockdet.CHANGES, fewest_locked, locked_windows, short_windows, most_off_lock);

    task automatic forget();
        foreach (visited[i])
            visited[i] = 1'b0;
        lock_cycles = 0;
        slips = 0;
        bypassed = 0;
        bypassed_wait = 0;
    endtask

    task automatic disturbed();
        quiet = 0;
    endtask

    // BUS AND WAITS
    task automatic write_register(input logic [2:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        bus_address = where;
        bus_write_data = value;
        bus_write = 1'b1;
        @(posedge ref_clk);
        bus_write = 1'b0;
        @(negedge ref_clk);
        #1;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [15:0] value);
        @(posedge ref_clk);
        bus_address = where;
        @(posedge ref_clk);
        value = bus_read_data;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (dut.state != wanted && cycles < limit) begin
            @(negedge ref_clk);
            #1;
            cycles++;
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
        #1;
    endtask

    // Reset is released between falling edges, away from the logic's active edge.
    task automatic power_on(input int ratio);
        rst = 1'b1;
        cycles(3);
        rst = 1'b0;
        if (ratio != 20)
            write_register(3'd1, 16'(ratio));
    endtask

    // A locked loop must stay within 100 ps of the reference, te0 and the jitter included.
    task automatic hold_lock(input int count, input string what);
        real worst = 0.0;
        for (int i = 0; i < count; i++) begin
            @(posedge fb);
            if (phase_error > worst || -phase_error > worst)
                worst = phase_error < 0.0 ? -phase_error : phase_error;
        end
        #1;
        check(lock && worst < 0.1, $sformatf("%s: lock %0d, largest phase error %.1f ps over %0d cycles", what,
                                             lock, worst * 1e3, count));
        $display("%s: largest phase error %.1f ps over %0d cycles, lock %0d", what, worst * 1e3, count, lock);
    endtask

    task automatic lock_from_reset(input int ratio, input int limit, input string what, output int waited);
        forget();
        power_on(ratio);
        wait_state(LOCKED, limit, waited);
        check(dut.state == LOCKED, $sformatf("%s: no lock after %0d cycles, state %0d", what, waited, dut.state));
        check(dut.code >= 10'd256 && dut.code <= 10'd767, $sformatf("%s: locked at code %0d", what, dut.code));
        check(!visited[FAILED] && failed_lock == 0, $sformatf("%s: failure flag raised", what));
        if (dut.state == LOCKED)
            $display("LOCK band %0d code %0d trim %0d slope %0d moves %0d cycles %0d (%s)", band, dut.code, trim,
                     dut.slope_count, dut.moves, waited + 3, what);
    endtask

    // The slope count and trim of the band chosen must be those of the ring model.
    task automatic check_trim(input int ratio, input string what);
        real slope = slope_expected(band, ratio);
        check(dut.slope_count >= slope - 3.0 && dut.slope_count <= slope + 3.0,
              $sformatf("%s: slope count %0d against %.1f", what, dut.slope_count, slope));
        check(trim >= trim_expected(slope) - 1 && trim <= trim_expected(slope) + 1,
              $sformatf("%s: trim %0d against %0d", what, trim, trim_expected(slope)));
    endtask

    // CASES
    task automatic cold_start(input int ratio);
        int waited;
        string what = $sformatf("cold start at N = %0d", ratio);
        lock_from_reset(ratio, 12000, what, waited);
        check(visited[SEARCH] && visited[SLOPE] && visited[TRIM] && !visited[MOVE],
              $sformatf("%s: search, slope and trim once, no move", what));
        check(program_count == 4'(ratio / 2) && swallow == 1'(ratio % 2), $sformatf("%s: divider pins", what));
        check(bypassed_wait == dut.seq.BIAS_CYCLES,
              $sformatf("%s: settle high for %0d of %0d bias wait cycles", what, bypassed_wait,
                        dut.seq.BIAS_CYCLES));
        $display("%s: settle high for %0d bias wait cycles, low from the search on", what, bypassed_wait);
        check_trim(ratio, what);
        hold_lock(300, what);
    endtask

    // The ring moves by the offset as acquisition starts, so fb slips until the aid has moved the code.
    task automatic slipping_start(input real offset);
        int waited;
        string what = $sformatf("start %0.0f%% off", offset * 100.0);
        forget();
        power_on(16);
        wait_state(ACQUIRE, 4000, waited);
        current_scale = (1.0 + offset) ** (1.0 / `FIT_RING_EXPONENT);
        disturbed();
        wait_state(LOCKED, 20000, waited);
        check(dut.state == LOCKED && dut.code >= 10'd256 && dut.code <= 10'd767,
              $sformatf("%s: state %0d at code %0d after %0d cycles", what, dut.state, dut.code, waited));
        check(slips >= 2, $sformatf("%s: %0d acquisition windows slipped", what, slips));
        $display("%s: state %0d in band %0d at code %0d after %0d moves, %0d slipped windows, %0d cycles", what,
                 dut.state, band, dut.code, dut.moves, slips, waited);
        hold_lock(300, what);
    endtask

    // After a lock, standby and a ring 25% slower leave the held band wrong, so the wake must move and trim.
    task automatic wrong_band();
        int          waited;
        logic [2:0]  first_band;
        string what = "wrong preset band";
        lock_from_reset(20, 12000, what, waited);
        first_band = band;
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        current_scale = 0.75 ** (1.0 / `FIT_RING_EXPONENT);
        cycles(50);
        write_register(3'd0, 16'h0001);
        disturbed();
        wait_state(LOCKED, 20000, waited);
        check(dut.state == LOCKED && dut.code >= 10'd256 && dut.code <= 10'd767 && band == first_band - 1,
              $sformatf("%s: band %0d to %0d, state %0d, code %0d", what, first_band, band, dut.state, dut.code));
        check(visited[MOVE] && visited[SLOPE] && visited[TRIM] && !visited[SEARCH] && dut.moves == 2'd1,
              $sformatf("%s: one move with slope and trim, no search", what));
        check_trim(20, what);
        $display("%s: state %0d, band %0d to %0d, trim %0d, code %0d, %0d cycles", what, dut.state, first_band,
                 band, trim, dut.code, waited);
        hold_lock(300, what);
    endtask

    // A ring too slow for band 0 or too fast for band 7 fails at once, and lock is never claimed.
    task automatic failed_calibration(input bit too_slow);
        int          waited;
        logic [15:0] value;
        string what = too_slow ? "ring too slow at N = 20" : "ring too fast at N = 12";
        forget();
        current_scale = too_slow ? 0.6 : 1.6;
        power_on(too_slow ? 20 : 12);
        wait_state(FAILED, 20000, waited);
        cycles(1000);
        read_register(3'd6, value);
        check(dut.state == FAILED && calibration_failed && value[5] && !value[4] && lock_cycles == 0,
              $sformatf("%s: state %0d, status %h, %0d cycles locked", what, dut.state, value, lock_cycles));
        check(value[9:7] == (too_slow ? 3'd0 : 3'd7), $sformatf("%s: failed in band %0d", what, value[9:7]));
        check(pump_off, $sformatf("%s: pump off once failed", what));
        $display("%s: failed in band %0d with code %0d after %0d cycles", what, value[9:7], dut.code, waited);
    endtask

    task automatic refused_ratio();
        int          waited;
        logic [15:0] value;
        string what = "refused N";
        lock_from_reset(20, 12000, what, waited);
        forget();
        for (int attempt = 0; attempt < 2; attempt++) begin
            write_register(3'd1, attempt == 0 ? 16'd11 : 16'd21);
            read_register(3'd6, value);
            check(value[6] && value[3:0] == LOCKED && program_count == 4'd10 && swallow == 1'b0,
                  $sformatf("%s: N = %0d, status %h, p %0d, s %0d", what, attempt == 0 ? 11 : 21, value,
                            program_count, swallow));
            read_register(3'd1, value);
            check(value == 16'd20, $sformatf("%s: N reads %0d", what, value));
        end
        cycles(300);
        check(lock && !visited[SEARCH] && !visited[ACQUIRE], $sformatf("%s: lock held without a search", what));
        write_register(3'd1, 16'd16);
        read_register(3'd6, value);
        check(!value[6], $sformatf("%s: flag cleared by N = 16", what));
        wait_state(LOCKED, 12000, waited);
        check(dut.state == LOCKED && program_count == 4'd8 && swallow == 1'b0 && visited[SEARCH] &&
              dut.code >= 10'd256 && dut.code <= 10'd767,
              $sformatf("%s: relock at N = 16, state %0d, code %0d", what, dut.state, dut.code));
        hold_lock(300, what);
        check(bypassed == 0, $sformatf("%s: settle high for %0d cycles after the first lock", what, bypassed));
    endtask

    // Half a period of reference phase jump must not cost the lock, and a ring step that the proportional
    // path cannot hold must lose it and lock again without a search.
    task automatic relock(input real step);
        int  waited;
        int  back = -1;
        string what = "phase jump";
        lock_from_reset(20, 12000, what, waited);
        forget();
        @(posedge ref_clk);
        #1 jump = PERIOD / 2;
        disturbed();
        for (int i = 0; i < 2000; i++) begin
            @(posedge fb);
            if (back < 0 && phase_error < 0.1 && phase_error > -0.1)
                back = i;
            else if (phase_error > 0.1 || phase_error < -0.1)
                back = -1;
        end
        #1;
        check(dut.state == LOCKED && !visited[SEARCH] && !visited[MOVE] && back >= 0 && back < 200,
              $sformatf("%s: state %0d, back within 100 ps after %0d cycles, search %0d, move %0d", what, dut.state,
                        back, visited[SEARCH], visited[MOVE]));
        if (visited[ACQUIRE])
            $display("%s: lock lost and regained, phase back within 100 ps after %0d cycles", what, back);
        else
            $display("%s: lock held, phase back within 100 ps after %0d cycles", what, back);
        hold_lock(300, what);

        what = $sformatf("ring step of %0.0f%%", step * 100.0);
        forget();
        current_scale = (1.0 + step) ** (1.0 / `FIT_RING_EXPONENT);
        disturbed();
        wait_state(ACQUIRE, 1000, waited);
        check(dut.state == ACQUIRE, $sformatf("%s: lock not lost after %0d cycles", what, waited));
        $display("%s: loss of lock after %0d cycles", what, waited);
        wait_state(LOCKED, 20000, waited);
        check(dut.state == LOCKED && !visited[SEARCH] && dut.code >= 10'd256 && dut.code <= 10'd767,
              $sformatf("%s: relock at code %0d, state %0d, search %0d", what, dut.code, dut.state, visited[SEARCH]));
        $display("%s: state %0d in band %0d at code %0d after %0d moves, %0d cycles", what, dut.state, band,
                 dut.code, dut.moves, waited);
        hold_lock(300, what);
    endtask

    // Every N gets a ring whose band 3 sits on the target at code 512, so one relative slope and one trim code.
    task automatic one_slope();
        int waited;
        int trims [21];
        int lowest = 31, highest = 0;
        power_on(20);
        for (int ratio = 12; ratio <= 20; ratio++) begin
            current_scale = scale_for(3, ratio);
            write_register(3'd1, 16'(ratio));
            wait_state(ACQUIRE, 4000, waited);
            trims[ratio] = trim;
            lowest = trim < lowest ? trim : lowest;
            highest = trim > highest ? trim : highest;
            check(dut.state == ACQUIRE && band == 3'd3,
                  $sformatf("one slope: N = %0d reached state %0d in band %0d", ratio, dut.state, band));
            check_trim(ratio, $sformatf("one slope: N = %0d", ratio));
            $display("one slope: N = %0d, slope %0d, trim %0d", ratio, dut.slope_count, trim);
        end
        check(highest - lowest <= 1, $sformatf("one slope: trim from %0d to %0d over N = 12 to 20", lowest, highest));
    endtask

    task automatic standby();
        int          waited;
        logic [2:0]  held_band;
        logic [30:0] held_therm;
        logic [4:0]  held_bin;
        logic [4:0]  held_trim;
        logic [3:0]  held_gear;
        logic [9:0]  held_code;
        string what = "standby";
        lock_from_reset(20, 12000, what, waited);
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        check(dut.state == STANDBY && !ring_enable && divider_reset && pump_off && hertz_ring == 0.0,
              $sformatf("%s: ring stopped, divider held and pump off", what));
        held_band = band;
        held_therm = therm;
        held_bin = bin;
        held_trim = trim;
        held_gear = dut.gear;
        held_code = dut.code;
        current_scale = 1.02 ** (1.0 / `FIT_RING_EXPONENT);
        disturbed();
        for (int i = 0; i < 500; i++) begin
            cycles(1);
            check(band == held_band && therm == held_therm && bin == held_bin && trim == held_trim &&
                  dut.gear == held_gear && dut.code == held_code && vcm > 0.0 && ibt > 0.0,
                  $sformatf("%s: band, code, gear, trim and bias held", what));
        end
        write_register(3'd0, 16'h0001);
        wait_state(LOCKED, 6000, waited);
        check(dut.state == LOCKED && !visited[SEARCH] && !visited[SLOPE] && !visited[MOVE] && band == held_band &&
              trim == held_trim, $sformatf("%s: wake to lock without a search, state %0d", what, dut.state));
        $display("%s: wake to lock after a 2%% step in %0d cycles, code %0d to %0d", what, waited, held_code,
                 dut.code);
        hold_lock(300, what);
        check(bypassed == 0, $sformatf("%s: settle high for %0d cycles of standby and wake", what, bypassed));
    endtask

    // Noise leaves some windows of a locked loop below the lock rule's count. Acquisition needs one window
    // that meets it, so at least 90% of the windows at the finest gear must meet it and never three running
    // fall short.
    task automatic quiet_lock(input int ratio, input int windows);
        int  waited;
        real mean, spread;
        string what = $sformatf("quiet lock at N = %0d", ratio);
        lock_from_reset(ratio, 12000, what, waited);
        for (int i = 0; i < 4000 && dut.gear != dut.finest; i++)
            cycles(1);
        check(dut.gear == dut.finest, $sformatf("%s: gear %0d after lock", what, dut.gear));
        disturbed();
        cycles(GRACE + 1);
        locked_windows = 0;
        short_windows = 0;
        short_run = 0;
        longest_short = 0;
        fewest_locked = 1000;
        gathering = 1'b1;
        if (dump_file != "") begin
            $dumpfile(dump_file);
            $dumpvars(0, dut);
            $display("DUMP from %.6f ns", $realtime);
        end
        repeat (windows + 1)
            @(window_counted);
        gathering = 1'b0;
        if (dump_file != "")
            $display("DUMP to %.6f ns", $realtime);
        mean = phase_sum / gathered;
        spread = $sqrt(phase_square / gathered - mean * mean);
        check(locked_windows == windows && short_windows * 10 <= windows && longest_short <= 2,
              $sformatf("%s: %0d of %0d windows below %0d sign changes, %0d of them running", what, short_windows,
                        locked_windows, dut.lockdet.CHANGES, longest_short));
        $display("%s: sign changes %0d at fewest over %0d windows, %0d below %0d, at most %0d running, phase error %.1f ps mean, %.2f ps rms",
                 what, fewest_locked, locked_windows, short_windows, dut.lockdet.CHANGES, longest_short, mean * 1e3,
                 spread * 1e3);
    endtask

    // A wake with the ring off by more than the proportional path holds slips with the pump on.
    task automatic wake_off(input real offset);
        int waited;
        string what = $sformatf("wake %0.0f%% off", offset * 100.0);
        lock_from_reset(20, 12000, what, waited);
        forget();
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        current_scale = (1.0 + offset) ** (1.0 / `FIT_RING_EXPONENT);
        cycles(50);
        write_register(3'd0, 16'h0001);
        disturbed();
        wait_state(LOCKED, 20000, waited);
        check(dut.state == LOCKED && dut.code >= 10'd256 && dut.code <= 10'd767 && !visited[SEARCH],
              $sformatf("%s: state %0d in band %0d at code %0d", what, dut.state, band, dut.code));
        check(slips >= 1, $sformatf("%s: %0d acquisition windows slipped", what, slips));
        $display("%s: state %0d in band %0d at code %0d after %0d moves, %0d slipped windows, %0d cycles", what,
                 dut.state, band, dut.code, dut.moves, slips, waited);
        hold_lock(300, what);
        check(bypassed == 0, $sformatf("%s: settle high for %0d cycles of standby and wake", what, bypassed));
    endtask

    // TEMPERATURE
    // The ring's frequency at a held code follows a drift table measured on transistors, as ratios to the
    // frequency at the corner's temperature. The ratio is put on the ring current past the shunt, once a
    // reference cycle, from the DAC current of that cycle.
    localparam int KNOTS = 16;

    real knot_temperature [KNOTS];
    real knot_ratio [KNOTS];
    int  knots = 0;
    bit  drifting = 1'b0;
    real corner_temperature = 27.0;

    // File named by a plusarg; 0 and a failed check when it is missing or cannot be read
    task automatic open_named(input string key, input string what, output int file);
        string name;
        file = 0;
        if (!$value$plusargs({key, "=%s"}, name)) begin
            check(1'b0, $sformatf("no %s given", what));
            return;
        end
        file = $fopen(name, "r");
        if (file == 0)
            check(1'b0, $sformatf("%s %s cannot be read", what, name));
    endtask

    task automatic read_drift();
        int    file;
        real   degrees, ratio;
        open_named("drift", "drift table", file);
        if (file == 0)
            return;
        while (knots < KNOTS && $fscanf(file, "%f %f\n", degrees, ratio) == 2) begin
            check(knots == 0 || degrees > knot_temperature[knots - 1], "drift table in rising temperature");
            knot_temperature[knots] = degrees;
            knot_ratio[knots] = ratio;
            knots++;
        end
        $fclose(file);
        check(knots >= 2, $sformatf("drift table of %0d points", knots));
        if (!$value$plusargs("corner=%f", corner_temperature))
            check(1'b0, "no corner temperature given");
    endtask

    function automatic real drift_at(input real degrees);
        if (knots < 2)
            return 1.0;
        for (int i = 1; i < knots; i++)
            if (degrees <= knot_temperature[i])
                return knot_ratio[i - 1] + (knot_ratio[i] - knot_ratio[i - 1]) * (degrees - knot_temperature[i - 1]) /
                       (knot_temperature[i] - knot_temperature[i - 1]);
        return knot_ratio[knots - 1];
    endfunction

    always @(posedge ref_clk) begin
        #1;
        if (drifting && idac > 0.0) begin
            check(temperature >= knot_temperature[0] - 1e-9 && temperature <= knot_temperature[knots - 1] + 1e-9,
                  $sformatf("temperature %.2f C outside the drift table", temperature));
            current_scale = (drift_at(temperature) ** (1.0 / `FIT_RING_EXPONENT) * (idac - `FIT_RING_SHUNT) +
                             `FIT_RING_SHUNT) / idac;
        end
    end

    // Lock from reset at the corner's temperature, then let the gear reach its finest step.
    task automatic calibrate(input int ratio, input string what);
        int waited;
        read_drift();
        temperature = corner_temperature;
        drifting = 1'b1;
        lock_from_reset(ratio, 12000, what, waited);
        for (int i = 0; i < 4000 && dut.gear != dut.finest; i++)
            cycles(1);
        check(lock && dut.gear == dut.finest, $sformatf("%s: gear %0d after lock", what, dut.gear));
        forget();
        disturbed();
    endtask

    // The plan's lines each ramp the temperature linearly to a new value over a count of reference cycles.
    // The code's extremes are kept from the first cycle of the ramp to the end of the last line, and so
    // are the failed checks.
    task automatic temperature_ramp(input int ratio);
        int    file, count, first_code, lowest, highest, losses = 0, total = 0, failed_before;
        real   from, target;
        bit    locked_before;
        string what = $sformatf("ramp at N = %0d", ratio);
        calibrate(ratio, what);
        failed_before = failures;
        first_code = dut.code;
        lowest = dut.code;
        highest = dut.code;
        locked_before = lock;
        from = temperature;
        open_named("plan", "ramp plan", file);
        if (file == 0)
            return;
        while ($fscanf(file, "%f %d\n", target, count) == 2) begin
            for (int i = 1; i <= count; i++) begin
                @(posedge ref_clk);
                temperature = from + (target - from) * i / count;
                @(negedge ref_clk);
                #2;
                lowest = dut.code < lowest ? dut.code : lowest;
                highest = dut.code > highest ? dut.code : highest;
                losses += locked_before && !lock;
                locked_before = lock;
                total++;
            end
            from = target;
            $display("RAMP ratio %0d band %0d temperature %.2f code %0d lowest %0d highest %0d losses %0d lock %0d cycles %0d",
                     ratio, band, temperature, dut.code, lowest, highest, losses, lock, total);
        end
        $fclose(file);
        check(total > 0, "ramp plan of no cycles");
        $display("RAMPED ratio %0d band %0d start %0d lowest %0d highest %0d final %0d losses %0d lock %0d move %0d search %0d cycles %0d failed %0d",
                 ratio, band, first_code, lowest, highest, dut.code, losses, lock, visited[MOVE], visited[SEARCH],
                 total, failures - failed_before);
    endtask

    // Standby at the corner's temperature, the drift to the wake temperature, and the wake. The time runs
    // from the ring's release to the first fb edge after which every edge stays within 100 ps. Checks that
    // fail before standby belong to the cold start and are counted apart.
    localparam int WATCH = 2500;           // fb edges after the wake
    localparam int HELD = 500;             // last edges that must all lie within 100 ps

    task automatic drift_wake(input int ratio);
        int    waited, held_code, last_bad = -1, failed_before, first_count = -1;
        real   target, woken, back = -1.0;
        string what = $sformatf("wake at N = %0d", ratio);
        calibrate(ratio, what);
        if (!$value$plusargs("target=%f", target))
            check(1'b0, "no wake temperature given");
        held_code = dut.code;
        failed_before = failures;
        write_register(3'd0, 16'h0003);
        wait_state(STANDBY, 10, waited);
        check(dut.state == STANDBY, $sformatf("%s: standby not reached, state %0d", what, dut.state));
        temperature = target;
        cycles(50);
        fork
            write_register(3'd0, 16'h0001);
            begin
                @(posedge ring_enable);
                woken = $realtime;
            end
        join
        // The counter reopens on the wake, and its first window must read WINDOW fb edges, or the sequencer
        // takes a phase transient for a frequency error. No window closes while the counter settles.
        fork
            begin
                wait (dut.state == WAKE && dut.search.settling === 1'b1);
                @(posedge dut.window_done);
                #1 first_count = dut.count;
            end
        join_none
        for (int i = 0; i < WATCH; i++) begin
            @(posedge fb);
            if (phase_error >= 0.1 || phase_error <= -0.1) begin
                last_bad = i;
                back = -1.0;
            end else if (back < 0.0) begin
                back = $realtime - woken;
            end
        end
        #1;
        check(last_bad < WATCH - HELD && lock && !visited[SEARCH],
              $sformatf("%s: last edge off by 100 ps or more at %0d of %0d, lock %0d, search %0d", what, last_bad,
                        WATCH, lock, visited[SEARCH]));
        $display("RELOCK ratio %0d band %0d from %.2f to %.2f drift %.6f code %0d to %0d us %.4f lock %0d move %0d search %0d first %0d failed %0d",
                 ratio, band, corner_temperature, target, drift_at(target), held_code, dut.code, back * 1e-3, lock,
                 visited[MOVE], visited[SEARCH], first_count, failures - failed_before);
    endtask

    // RUN
    initial begin : watchdog
        int limit;
        if (!$value$plusargs("limit_us=%d", limit))
            limit = 2000;
        #(limit * 1000.0);
        $display("FAIL %s: time-out after %0d us", test_case, limit);
        $finish;
    end

    initial begin
        int  ratio;
        int  windows;
        real offset;
        if (!$value$plusargs("case=%s", test_case))
            test_case = "cold";
        if (!$value$plusargs("offset=%f", offset))
            offset = test_case == "relock" ? 0.3 : -0.2;
        if (!$value$plusargs("ratio=%d", ratio))
            ratio = 20;
        if (!$value$plusargs("windows=%d", windows))
            windows = 200;
        tracing = $test$plusargs("trace");
        if (!$value$plusargs("dump=%s", dump_file))
            dump_file = "";
        void'($value$plusargs("jitter_fs=%d", jitter_fs));
        void'($value$plusargs("ring_jitter_fs=%d", ring_jitter_fs));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("restart_ns=%f", ring_restart));
        void'($value$plusargs("pump_loss_ns=%f", pump_loss));
        ring_seed = seed + 7919;
        $timeformat(-9, 1, " ns", 0);
        #1;
        pfdcp.preset(vcm);
        if (test_case == "cold")
            cold_start(ratio);
        else if (test_case == "slip")
            slipping_start(offset);
        else if (test_case == "wrong_band")
            wrong_band();
        else if (test_case == "too_slow")
            failed_calibration(1'b1);
        else if (test_case == "too_fast")
            failed_calibration(1'b0);
        else if (test_case == "refused")
            refused_ratio();
        else if (test_case == "relock")
            relock(offset);
        else if (test_case == "one_slope")
            one_slope();
        else if (test_case == "standby")
            standby();
        else if (test_case == "quiet")
            quiet_lock(ratio, windows);
        else if (test_case == "wake")
            wake_off(offset);
        else if (test_case == "ramp")
            temperature_ramp(ratio);
        else if (test_case == "drift_wake")
            drift_wake(ratio);
        else
            check(1'b0, "no such case");
        if (failures == 0)
            $display("PASS %s, %0d checks", test_case, checked);
        else
            $display("FAILED %s, %0d of %0d checks", test_case, failures, checked);
        $finish;
    end

endmodule
