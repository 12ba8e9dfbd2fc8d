`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 36 DAC lines leave as two
// output ports. Ports map to the instance's node lists in declaration order, MSB first.
module scofab_integ_cosim (
    input  logic [27:0] in,       // {rst, early, clk, gear[3:0], code[9:0], fraction[10:0]}
    output logic [30:0] therm,
    output logic [4:0]  bin
);

    // The transistor loop runs the integral path alone, so the counter's controls are tied to counts
    // matched and the sampler drives it as plain bang-bang.
    scofab_integ integ (
        .clk(in[25]),
        .rst(in[27]),
        .early(in[26]),
        .preset(in[20:11]),
        .preset_fraction(in[10:0]),
        .preset_gear(in[24:21]),
        .hold(1'b0),
        .restart(1'b0),
        .aid(1'b0),
        .aid_raise(1'b0),
        .aid_coarse(1'b0),
        .finest(4'd11),
        .therm(therm),
        .bin(bin),
        .code(),
        .gear()
    );

    // STATE TRACE
    // The loop bench starts its transistor cycles at the gear and accumulator where the settling run stopped,
    // so every update is written to the run folder and flushed at once.
    integer trace;

    initial trace = $fopen("integ_trace.txt", "w");

    always @(negedge in[25]) begin
        #1;
        $fwrite(trace, "%0d %0d %0d %0d\n", $time, in[26], integ.gear, integ.accumulator);
        $fflush(trace);
    end

endmodule
