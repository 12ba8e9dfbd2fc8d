// Ring phase under vprop = vcm + aim + (start - aim) exp(-t/tau), with f = hertz (1 + gain (vprop - vcm)).

`timescale 1ns / 1fs

package scofab_phase_pkg;

    // Offset of vprop from vcm a span (ns) after the last event
    function automatic real offset_at(input real start, input real aim, input real tau, input real span);
        return aim + (start - aim) * $exp(-span / tau);
    endfunction

    // Cycles advanced in a span (ns), in closed form
    function automatic real advance(input real hertz, input real gain, input real start, input real aim,
                                    input real tau, input real span);
        return hertz * 1e-9 * (span + gain * (aim * span + (start - aim) * tau * (1.0 - $exp(-span / tau))));
    endfunction

    // Span (ns) until the phase has advanced by cycles, by Newton's method on the closed form. The
    // function is written out in full, because Icarus spends most of a call in nested calls.
    function real time_to(input real hertz, input real gain, input real start, input real aim,
                          input real tau, input real cycles);
        real span, error, rate, decay, scale;
        if (cycles <= 0.0)
            return 0.0;
        scale = hertz * 1e-9;
        span = cycles / (scale * (1.0 + gain * 0.5 * (start + aim)));
        for (int i = 0; i < 40; i++) begin
            decay = $exp(-span / tau);
            error = scale * (span + gain * (aim * span + (start - aim) * tau * (1.0 - decay))) - cycles;
            if (error < 1e-9 && error > -1e-9)
                break;
            rate = scale * (1.0 + gain * (aim + (start - aim) * decay));
            span = span - error / rate;
            if (span < 0.0)
                span = 0.0;
        end
        return span;
    endfunction

endpackage
