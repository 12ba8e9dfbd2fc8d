// Real-number model of the prescaler and counters: fb rises once every N = 2P + S ring cycles.

`timescale 1ns / 1fs

module scofab_divider_model
    import scofab_phase_pkg::*;
#(
    parameter real RETIME = 0.2     // counter retiming delay, ns
) (
    input  real        phase,
    input  real        hertz,
    input  real        gain,
    input  real        start,
    input  real        aim,
    input  real        tau,
    input  int         updates,
    input  logic [3:0] p,
    input  logic       s,
    input  logic       rst,
    output logic       fb
);

    int   ratio;
    real  target = 0.0;     // ring phase of the next fb rising edge
    real  last = 0.0;       // time of the ring's last event
    real  due = -1.0;       // time of the next fb rising edge
    int   counted = 0;      // ring events seen
    int   alarm = 0;
    int   alarms = 0;       // alarms set, so that each one lands as a change
    logic held = 1'b1;
    logic was_rst = 1'b1;

    assign ratio = 2 * p + s;

    initial fb = 1'b0;

    // The alarm's number goes through a task, because Verilator reads the right-hand side of a delayed
    // nonblocking assignment when it lands, and a stale alarm would then carry the latest number.
    task automatic set_alarm(input int number, input real span);
        #(span) alarm <= number;
    endtask

    function automatic real phase_now();
        return phase + advance(hertz, gain, start, aim, tau, $realtime - last);
    endfunction

    // COUNT
    // The counter's reset leaves its count at 1, so the first ring rising edge after the release (the next
    // whole cycle of phase) raises fb, and every N-th edge after it. fb falls two ring cycles later, since
    // only its rising edge is compared. A fall half a period later, timed at the rate of the rise, lands
    // after the next rise when the ring more than doubles its speed in between (band 7 to band 1 at the
    // end of a search), and that rise is lost.
    // Each wake-up sets an alarm at the next edge. An alarm left behind by an earlier schedule lands
    // with an old number and is passed over. Alarms are rounded to the 1 fs step.
    always begin
        real wait_time;
        @(updates, rst, alarm);
        if (updates != counted || rst !== was_rst || alarm == alarms) begin
            was_rst = rst;
            if (updates != counted) begin
                counted = updates;
                last = $realtime;
            end
            if (rst === 1'b1) begin
                held = 1'b1;
                due = -1.0;
                fb <= #(RETIME) 1'b0;
            end else if (hertz > 0.0) begin
                if (held) begin
                    held = 1'b0;
                    target = $ceil(phase_now());
                end else if (due >= 0.0 && $realtime >= due - 1e-6) begin
                    fb <= #(RETIME) 1'b1;
                    fb <= #(RETIME + 2e9 / hertz) 1'b0;
                    target = target + ratio;
                end
                wait_time = time_to(hertz, gain, offset_at(start, aim, tau, $realtime - last), aim, tau,
                                    target - phase_now());
                if ($realtime + wait_time > due + 1e-7 || $realtime + wait_time < due - 1e-7) begin
                    due = $realtime + wait_time;
                    alarms = alarms + 1;
                    fork
                        set_alarm(alarms, wait_time);
                    join_none
                end
            end else
                due = -1.0;
        end
    end

endmodule
