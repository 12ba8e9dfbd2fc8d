// Model loop around the logic's integral path, slope count and trim.

`timescale 1ns / 1fs

`include "fit.svh"

module scofab_loop_model_tb;

    localparam real PERIOD = 20.0;      // reference, ns
    localparam int  WINDOW = 64;        // count window, reference cycles
    localparam int  RELOCK = 300;       // cycles after a trim change

    // SETTINGS
    string  mode;
    int     ratio, band, trim_given, lock_cycles, settle_cycles, cycles, step_cycle;
    int     start_code, start_fraction, start_gear;
    real    start_offset, first_reference, temperature, modulation;
    string  plan_file;

    // NETS
    logic        ref_clk = 1'b0, bench_clock = 1'b0, logic_clock;
    logic        en = 1'b0, off = 1'b1, divider_rst = 1'b1, integ_rst = 1'b1;
    logic [9:0]  preset = 10'd512;
    logic [4:0]  trim = 5'd16;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [3:0]  program_count;
    logic        swallow;
    logic        up, dn, early, earlyb, fb;
    real         vcm, ibt, ibn, idac, vprop, vprop_aim, vprop_tau;
    real         phase, hertz_ring, gain, start, aim, tau;
    int          updates;
    int          code;
    logic        logging = 1'b0, checking = 1'b0;
    logic        calibrating = 1'b0;

    assign logic_clock = ref_clk | bench_clock;

    // BLOCKS
    scofab_bias_model #(.VCM(`FIT_VCM), .IBT(`FIT_IBT), .IBN(`FIT_IBN)) bias (
        .en(en), .temperature(temperature), .vcm(vcm), .ibt(ibt), .ibn(ibn));

    scofab_pfdcp_model #(.IBT(`FIT_IBT), .ICP_ZERO(`FIT_ICP_ZERO), .ICP_STEP(`FIT_ICP_STEP), .RP(`FIT_RP),
                         .C2(`FIT_C2), .TR(`FIT_TR * 1e9)) pfdcp (
        .ref_clk(ref_clk), .fb(fb), .trim(trim), .off(off), .ibt(ibt), .vcm(vcm), .up(up), .dn(dn),
        .vprop(vprop), .vprop_aim(vprop_aim), .vprop_tau(vprop_tau));

    scofab_bbpd_model #(.TE0(`FIT_TE0 * 1e9)) bbpd (
        .ref_clk(ref_clk), .fb(fb), .early(early), .earlyb(earlyb));

    // SLOPE COUNT AND TRIM
    logic        logic_reset = 1'b0, slope_start = 1'b0, trim_start = 1'b0;
    logic [9:0]  search_code;
    logic [11:0] slope;
    logic [4:0]  trim_code;
    logic        search_done, trim_done;

    scofab_search search (
        .clk(logic_clock), .rst(logic_reset), .fb(fb), .restart(1'b0), .search(1'b0), .slope(slope_start),
        .count(), .window_done(), .counted(), .matched(), .slow(), .far(), .distance(), .band(),
        .code(search_code), .load(), .done(search_done), .slope_count(slope));

    scofab_trim trimming (
        .clk(logic_clock), .rst(logic_reset), .start(trim_start), .slope(slope), .trim(trim_code), .done(trim_done));

    scofab_integ integ (
        .clk(logic_clock), .rst(integ_rst), .early(early), .preset(calibrating ? search_code : preset),
        .preset_fraction(11'd0), .preset_gear(4'd0), .hold(1'b0), .restart(1'b0), .aid(1'b0), .aid_raise(1'b0),
        .aid_coarse(1'b0), .finest(4'd11), .therm(therm), .bin(bin), .code(), .gear());

    // Icarus starts the integral path's registers unknown, and the DAC model gives no current until their
    // first falling edge. Verilator starts them at 0, so the DAC's reference current is held off until that
    // edge, and the ring starts from the same phase in both.
    logic dac_ready = 1'b0;
    real  dac_reference;

    always @(negedge logic_clock) dac_ready <= 1'b1;

    assign dac_reference = dac_ready ? ibt : 0.0;

    scofab_dac_model #(.IBT(`FIT_IBT), .I0(`FIT_DAC_0), .I512(`FIT_DAC_512), .I1023(`FIT_DAC_1023)) dac (
        .therm(therm), .bin(bin), .ibt(dac_reference), .idac(idac), .code(code));

    scofab_vco_model #(.HZ(`FIT_RING_HZ), .IREF(`FIT_RING_AMPS), .EXPONENT(`FIT_RING_EXPONENT),
                       .BAND_STEP(`FIT_BAND_STEP), .GM(`FIT_GM), .SHUNT(`FIT_RING_SHUNT), .IBN(`FIT_IBN)) vco (
        .idac(idac), .vprop(vprop), .vprop_aim(vprop_aim), .vprop_tau(vprop_tau), .vcm(vcm), .band(band[2:0]),
        .en(en), .restart(0.0), .pump_off(1'b0), .loss(0.0), .ibn(ibn), .temperature(temperature), .phase(phase), .hertz(hertz_ring), .gain(gain),
        .start(start), .aim(aim), .tau(tau), .updates(updates));

    scofab_divider_model #(.RETIME(`FIT_RETIME * 1e9)) divider (
        .phase(phase), .hertz(hertz_ring), .gain(gain), .start(start), .aim(aim), .tau(tau), .updates(updates),
        .p(program_count), .s(swallow), .rst(divider_rst), .fb(fb));

    assign program_count = ratio / 2;
    assign swallow = ratio % 2;

    // REFERENCE
    // Rising edges at first + k PERIOD, moved by a sine of amplitude depth and by a step.
    real    first = 100.0, depth = 0.0, hertz = 0.0, moved = 0.0;
    longint edge_index = 0;
    logic   running = 1'b0;

    function automatic real nominal(input longint index);
        return first + index * PERIOD;
    endfunction

    function automatic real edge_time(input longint index);
        return nominal(index) + depth * $sin(2.0 * 3.14159265358979 * hertz * 1e-9 * (nominal(index) - first)) + moved;
    endfunction

    initial begin
        wait (running);
        forever begin
            #(edge_time(edge_index) - $realtime);
            ref_clk = 1'b1;
            if (logging)
                $display("R %0d %.6f %.6f %0d %b %.4f", edge_index, nominal(edge_index) + moved, $realtime, code, early, vprop - vcm);
            #(PERIOD / 2);
            ref_clk = 1'b0;
            edge_index = edge_index + 1;
        end
    end

    // CHECKS
    // Each fb period must hold N ring cycles. The ring's phase is read at every fb edge.
    real ring_time = 0.0, counted_phase = 0.0;
    int  ring_seen = 0;

    // Written as a process, because Verilator takes "always @(updates)" for logic and leaves ring_time at 0.
    always begin
        @(updates);
        ring_seen = updates;
        ring_time = $realtime;
    end

    always @(posedge fb) begin
        real now_phase;
        if (updates != ring_seen) begin
            ring_seen = updates;
            ring_time = $realtime;
        end
        now_phase = phase + scofab_phase_pkg::advance(hertz_ring, gain, start, aim, tau, $realtime - ring_time);
        if (logging)
            $display("F %.6f", $realtime);
        if (checking && (now_phase - counted_phase < ratio - 0.01 || now_phase - counted_phase > ratio + 0.01))
            $error("fb period of %.4f ring cycles at %0t, N = %0d", now_phase - counted_phase, $realtime, ratio);
        counted_phase = now_phase;
    end

    always @(negedge logic_clock)
        if (!integ_rst && (code < 0 || code > 1023))
            $error("DAC code %0d outside 0 to 1023 at %0t", code, $realtime);

    always @(up, dn)
        if (up === 1'b1 && dn === 1'b1)
            $error("UP and DN high together at %0t", $realtime);

    // The logic loads the preset on falling edges while rst is high, so rst falls between edges.
    task automatic load_preset(input int value);
        preset = value[9:0];
        integ_rst = 1'b1;
        repeat (2) @(negedge ref_clk);
        #1 integ_rst = 1'b0;
    endtask

    // RUNS
    // The logic's own slope count and trim, with the band held by the harness. The integral path follows
    // the search's code as the sequencer makes it do, and every step starts just after a falling edge.
    task automatic slope_count();
        int low, high, span, lock_code;
        logic_reset = 1'b1;
        off = 1'b1;
        running = 1'b1;
        repeat (4) @(posedge ref_clk);
        divider_rst = 1'b0;
        integ_rst = 1'b1;
        calibrating = 1'b1;
        @(negedge logic_clock);
        #1 logic_reset = 1'b0;
        @(negedge logic_clock);
        #1 slope_start = 1'b1;
        @(negedge logic_clock);
        #1 slope_start = 1'b0;
        @(posedge search_done);
        @(negedge logic_clock);
        #1 trim_start = 1'b1;
        @(negedge logic_clock);
        #1 trim_start = 1'b0;
        @(posedge trim_done);
        #1;

        low = search.low_sum;
        high = low + slope;
        span = WINDOW * search.SLOPE_WINDOWS;
        if ($isunknown(slope) || $isunknown(trim_code) || slope == 0)
            $fatal(1, "slope count %0d and trim %0d from %0d fb edges at code 256", slope, trim_code, low);
        lock_code = 256 + int'(512.0 * (span - low) / slope);
        lock_code = lock_code < 0 ? 0 : lock_code > 1023 ? 1023 : lock_code;
        $display("SLOPE %0d %0d %0d %0d", low, high, trim_code, lock_code);
        calibrating = 1'b0;
    endtask

    // Each trim code starts from its own equilibrium accumulator (+start0, +start1, ...), with the gear at
    // its finest, so that the loop sits at te0 before the reference is modulated.
    task automatic bandwidth();
        int  file, record, start, trims[$];
        real tone;
        string name;
        for (int value = trim_given - 1; value <= trim_given + 1; value++)
            if (value >= 0 && value <= 31)
                trims.push_back(value);

        off = 1'b1;
        running = 1'b1;
        repeat (4) @(posedge ref_clk);
        divider_rst = 1'b0;
        foreach (trims[i]) begin
            name = $sformatf("start%0d=%%d", i);
            if (!$value$plusargs(name, start))
                $fatal(1, "no +start%0d for trim %0d", i, trims[i]);
            trim = trims[i];
            if (i == 0)
                load_preset(start >> 11);
            integ.accumulator = start[20:0];
            integ.gear = 4'd11;
            off = 1'b0;
            logging = $test$plusargs("trace");
            repeat (i == 0 ? lock_cycles : RELOCK) @(posedge ref_clk);
            logging = 1'b0;
            checking = 1'b1;
            $display("LOCKED %0d %0d", trim, code);

            // MODULATION
            file = $fopen(plan_file, "r");
            if (file == 0)
                $fatal(1, "no plan file %s", plan_file);
            while ($fscanf(file, "%f %d\n", tone, record) == 2) begin
                hertz = tone;
                depth = modulation;
                repeat (settle_cycles) @(posedge ref_clk);
                $display("RECORD %0d %.9e %0d", trim, hertz, record);
                @(negedge ref_clk);
                logging = 1'b1;
                repeat (record) @(negedge ref_clk);
                logging = 1'b0;
            end
            $fclose(file);
            depth = 0.0;
        end
    endtask

    task automatic step();
        // Start state as the transistor cycles have it: preset code, fraction and gear, and vprop.
        off = 1'b0;
        if (trim_given >= 0)
            trim = trim_given[4:0];
        integ_rst = 1'b1;
        preset = start_code[9:0];
        repeat (2) begin
            #0.5 bench_clock = 1'b1;
            #0.5 bench_clock = 1'b0;
        end
        integ_rst = 1'b0;
        integ.accumulator = {start_code[9:0], start_fraction[10:0]};
        integ.gear = start_gear[3:0];
        integ.last_early = early;
        pfdcp.preset(vcm + start_offset);
        $display("PRESET %.6f", $realtime);
        #5 divider_rst = 1'b0;
        if (first_reference <= 0.0) begin
            @(posedge fb);
            $display("FIRST %.6f", $realtime);
            return;
        end
        first = first_reference;
        edge_index = 0;
        running = 1'b1;
        logging = 1'b1;
        fork
            begin
                @(posedge fb);
                #0.001 checking = 1'b1;
            end
        join_none
        // The next edge is timed at the falling edge, so the step is set just after a rising edge.
        repeat (step_cycle) @(posedge ref_clk);
        #1 moved = 0.2;
        repeat (cycles - step_cycle) @(posedge ref_clk);
        #(PERIOD / 2);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "bandwidth";
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 20;
        if (!$value$plusargs("band=%d", band)) band = 3;
        if (!$value$plusargs("trim=%d", trim_given)) trim_given = -1;
        if (!$value$plusargs("lock=%d", lock_cycles)) lock_cycles = 400;
        if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 150;
        if (!$value$plusargs("plan=%s", plan_file)) plan_file = "plan.txt";
        if (!$value$plusargs("depth=%f", modulation)) modulation = 0.01;
        if (!$value$plusargs("temperature=%f", temperature)) temperature = 27.0;
        if (!$value$plusargs("code=%d", start_code)) start_code = 512;
        if (!$value$plusargs("fraction=%d", start_fraction)) start_fraction = 0;
        if (!$value$plusargs("gear=%d", start_gear)) start_gear = 11;
        if (!$value$plusargs("offset=%f", start_offset)) start_offset = 0.0;
        if (!$value$plusargs("first=%f", first_reference)) first_reference = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 10;
        if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 1;
        if (ratio < 12 || ratio > 20 || band < 0 || band > 7)
            $fatal(1, "N = %0d and band %0d are outside 12 to 20 and 0 to 7", ratio, band);
        if (mode == "bandwidth" && (trim_given < 0 || trim_given > 31))
            $fatal(1, "the bandwidth sweep needs +trim from 0 to 31");

        en = 1'b1;
        #1;
        pfdcp.preset(vcm);
        if (mode == "slope")
            slope_count();
        else if (mode == "bandwidth")
            bandwidth();
        else if (mode == "step")
            step();
        else
            $fatal(1, "unknown mode %s", mode);
        $display("DONE");
        $finish;
    end

endmodule
