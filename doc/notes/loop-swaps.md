# Swapping the loop's blocks to transistors

We closed the loop on stand-ins first and then replaced them with the team's cells one at a time, keeping every other block as a stand-in. The stand-ins are in `benches/models/`, and `scofab.loop.stand_in_top` builds each mixed top level from `spice/scofab_pll.spice`, so the wiring and wire loads are those of the real top level. The ring, prescaler and counter are replaced together by one phase integrator (`scofab_ring_divider_model`) fitted to the transistor ring at band 1 and code 392 at tt (1000.29 MHz, 0.431 MHz per LSB, Kvp/f 0.439 per V). The DAC stand-in is fitted to the transistor DAC at the same corner (82.37 uA plus 35.24 nA per LSB).

Every swap run below is a schematic run at tt with the RTL in d_cosim, N = 20, preset code 392, the -1 ns start described in "Loop start and the pump enable", 60.5 reference cycles to the 200 ps step and 15 after it. The hold figures are taken over the last 20 reference cycles before the step. "Settled" is the first compared cycle from which 20 cycles in a row stay within 100 ps.

| run | blocks on transistors | start (ps) | settled (cycle) | hold (ps) | static error (ps) | peak after step (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| behavioural | none | -1164 | 6 | 43.6 | 37.9 | 147 | 5 |
| swap1_bias_refbuf | bias, refbuf | -1181 | 7 | 38.0 | 35.5 | 162 | 22 |
| swap2_bbpd | as above, bbpd | -1182 | 15 | 54.8 | 46.6 | 157 | 41 |
| swap3_pfdcp | as above, pfd and cp | -1186 | 5 | 60.9 | 54.4 | 154 | 122 |
| bench settling run | as above, dac and outbuf | -1190 | 10 | 67.2 | 38.3 | 133 | 315 |

The loop stayed locked at every swap. The transistor sampler moves the lock point from the stand-in's 35 ps to about 50 ps.

The last row and the final swap are made by the loop bench itself. Its settling run (with the preset of its own band and code search, band 1 and code 378, and 30.5 cycles to the step and 8 after it) adds the DAC and output buffer. Its transistor run adds the ring, prescaler and counter, starts in lock at code 387 and holds ten cycles with a largest error of 50.5 ps and a static error of 29.9 ps. Both runs are described in "Cost of the transistor loop and the form of the loop bench".

The fully behavioural deck `benches/loop_behavioural.sp` (`make loop-behavioural`) keeps its own start with a gap in the reference and a free ring stand-in. At tt its run starts at -1129 ps, stays within 100 ps from 1.11 us, and holds 41.0 ps (static error 39.3 ps) over the 20 cycles before its step at 3.11 us.
