`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 36 DAC lines leave as two
// output ports. Ports map to the instance's node lists in declaration order, MSB first.
module scofab_integ_cosim (
    input  logic [27:0] in,       // {rst, early, clk, gear[3:0], code[9:0], fraction[10:0]}
    output logic [30:0] therm,
    output logic [4:0]  bin
);

    scofab_integ integ (
        .clk(in[25]),
        .rst(in[27]),
        .early(in[26]),
        .preset(in[20:11]),
        .preset_fraction(in[10:0]),
        .preset_gear(in[24:21]),
        .therm(therm),
        .bin(bin)
    );

endmodule
