# Integral path in d_cosim

The integral path (scofab_integ) runs in Icarus inside ngspice through the d_cosim code model with `simulation="ivlng"`. `make cosim` builds `build/cosim/scofab_integ.vvp` from the wrapper `benches/cosim/scofab_integ_cosim.sv` and the RTL. Each run folder gets a link to the .vvp, because ngspice lowers the case of the `sim_args` path.

| port | width | nodes in the instance, in order |
|---|---|---|
| in | 13 | rst, early, clk, preset9 ... preset0 |
| therm | 31 | therm30 ... therm0 |
| bin | 5 | bin4 ... bin0 |

Ports map to the node lists in declaration order, MSB first. The logic is clocked on the falling edge of the buffered reference (`ref`), and its outputs leave d_cosim 300 ps after the edge. The code lines reach the DAC through dac_bridge outputs with 50 ps edges, into the DAC's own input inverters. Every adc_bridge and dac_bridge in the loop decks has its delays and edges set, since they default to 1 ns.

## Output wider than 32 bits

The first harness had one 36-bit output vector `{therm, bin}`. ngspice then hung in the first transient step with no message, while a 6-bit test module ran. The Icarus shim of d_cosim keeps each port's value in one 32-bit word, so a port of more than 32 bits cannot work. We split the output into `therm[30:0]` and `bin[4:0]`, and the order test and the behavioural loop then ran as expected. The input vector stays one port of 13 bits.

## Initial values

Before the first falling edge the code registers are unknown. The dac_bridge is given `out_undef=0`, so the DAC sees code 0 until the preset is loaded on the first falling edge with `rst` high.
