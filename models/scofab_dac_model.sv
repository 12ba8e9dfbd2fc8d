// Real-number model of the integral DAC: current against code through three fitted points.

`timescale 1ns / 1fs

module scofab_dac_model #(
    parameter real IBT = 10e-6,     // reference current at which the points were taken, A
    parameter real I0 = 80e-6,      // current at code 0, A
    parameter real I512 = 100e-6,
    parameter real I1023 = 120e-6
) (
    input  logic [30:0] therm,
    input  logic [4:0]  bin,
    input  real         ibt,
    output real         idac,
    output int          code
);

    function automatic real interpolate(input int value);
        if (value < 512)
            return I0 + (I512 - I0) * value / 512.0;
        return I512 + (I1023 - I512) * (value - 512) / 511.0;
    endfunction

    function automatic int ones(input logic [30:0] lines);
        int count = 0;
        for (int i = 0; i < 31; i++)
            count += lines[i];
        return count;
    endfunction

    // DECODE
    // Unknown lines, as before the logic's first clock, give no current and code -1. Icarus reports a
    // concatenation wider than 32 bits as unknown, so each input is tested alone.
    always @(therm, bin, ibt) begin
        if ($isunknown(therm) || $isunknown(bin)) begin
            code = -1;
            idac = 0.0;
        end else begin
            code = 32 * ones(therm) + bin;
            if (therm != (31'h7fffffff >> (31 - ones(therm))))
                $error("DAC: therm %b is not a thermometer code", therm);
            if (code < 0 || code > 1023)
                $error("DAC: code %0d outside 0 to 1023", code);
            idac = interpolate(code) * ibt / IBT;
        end
    end

endmodule
