`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 36 DAC lines leave as two
// output ports. Ports map to the instance's node lists in declaration order, MSB first.
module scofab_integ_cosim (
    input  logic [12:0] in,       // {rst, early, clk, preset[9:0]}
    output logic [30:0] therm,
    output logic [4:0]  bin
);

    scofab_integ integ (
        .clk(in[10]),
        .rst(in[12]),
        .early(in[11]),
        .preset(in[9:0]),
        .therm(therm),
        .bin(bin)
    );

endmodule
