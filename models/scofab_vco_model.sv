// Real-number model of the ring: frequency from band, DAC current, vprop and temperature, phase kept exactly.

`timescale 1ns / 1fs

module scofab_vco_model
    import scofab_phase_pkg::*;
#(
    parameter real HZ = 1e9,            // frequency of band 0 at IREF and vprop = vcm
    parameter real IREF = 100e-6,       // A
    parameter real EXPONENT = 0.7,      // f grows as the ring current to this power
    parameter real BAND_STEP = 0.2,     // capacitance added a band, of the bare ring's
    parameter real GM = 5e-6,           // transconductor at IBN, A/V
    parameter real SHUNT = 0.0,         // DAC current that does not reach the ring, at IBN, A
    parameter real IBN = 10e-6,         // A
    parameter real TC = 0.0,            // 1/degC at a held current
    parameter real T_FIT = 27.0         // degC
) (
    input  real        idac,
    input  real        vprop,
    input  real        vprop_aim,
    input  real        vprop_tau,       // ns
    input  real        vcm,
    input  logic [2:0] band,
    input  logic       en,
    input  real        restart,         // en rising to the first ring edge, ns
    input  logic       pump_off,
    input  real        loss,            // phase lost when the pump returns, ns of the running ring
    input  real        ibn,
    input  real        temperature,
    output real        phase,           // cycles at the last event
    output real        hertz,           // at vprop = vcm
    output real        gain,            // Kvp/f, 1/V
    output real        start,           // vprop - vcm at the last event
    output real        aim,             // vprop_aim - vcm
    output real        tau,             // ns
    output int         updates          // counts events, after the outputs above are set
);

    // The output is the phase itself. Gigahertz edges would cost Icarus about 40 events a reference
    // cycle, so the divider solves for its own edges from this state.
    real  last = 0.0;
    real  seen = 0.0;
    real  current = 0.0;
    int   count = 0;
    logic running = 1'b0;
    logic was_running = 1'b0;
    int   wakes = 0;
    logic paused = 1'b0;
    int   returns = 0;

    initial begin
        phase = 0.0;
        hertz = 0.0;
        gain = 0.0;
        start = 0.0;
        aim = 0.0;
        tau = 1.0;
        updates = 0;
    end

    // RESTART
    // The stopped ring holds its phase. Its first edge comes restart after en rises, so the phase then jumps
    // to the next whole cycle. A fall of en inside that time cancels the start.
    task automatic start_after(input int number);
        #(restart) if (number == wakes) running = 1'b1;
    endtask

    always @(en) begin
        wakes = wakes + 1;
        if (en !== 1'b1)
            running = 1'b0;
        else
            fork
                start_after(wakes);
            join_none
    end

    // PUMP RETURN
    // When the pump comes back on, the ring loses phase while the bias lines recover from the pump's
    // switching. The model holds its phase for that loss, from the fall of pump_off.
    task automatic resume_after(input int number);
        #(loss) if (number == returns) paused = 1'b0;
    endtask

    always @(negedge pump_off)
        if (loss > 0.0) begin
            returns = returns + 1;
            paused = 1'b1;
            fork
                resume_after(returns);
            join_none
        end

    always @(idac, vprop, vprop_aim, vprop_tau, vcm, band, running, paused, ibn, temperature) begin
        phase = phase + advance(hertz, gain, start, aim, tau, $realtime - last);
        if (running && !was_running)
            phase = $floor(phase) + 1.0;
        was_running = running;
        start = (vprop != seen) ? vprop - vcm : offset_at(start, aim, tau, $realtime - last);
        seen = vprop;
        last = $realtime;
        aim = vprop_aim - vcm;
        tau = vprop_tau > 0.0 ? vprop_tau : 1.0;
        current = idac - SHUNT * ibn / IBN;
        if (!running || paused || current <= 0.0 || $isunknown(band)) begin
            hertz = 0.0;
            gain = 0.0;
        end else begin
            hertz = HZ * (current / IREF) ** EXPONENT / (1.0 + BAND_STEP * band) * (1.0 + TC * (temperature - T_FIT));
            gain = EXPONENT * GM * ibn / IBN / current;
            if (1.0 + gain * start <= 0.0 || 1.0 + gain * aim <= 0.0)
                $error("VCO: vprop - vcm of %g V stops the ring", start < aim ? start : aim);
        end
        // The pump moves vprop and vprop_aim in one time step, and the divider is woken once for both.
        count = count + 1;
        updates <= count;
    end

endmodule
