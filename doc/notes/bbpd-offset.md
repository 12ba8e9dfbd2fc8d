# Sampler offset over mismatch

## What failed

The sampler's timing offset must stay within ±5 ps (3 sigma). With the first sizes that met te0 (latch-stage copies of width 1 at both inputs, input pair 2/0.3, latch devices 2, tail 4), the 10 mismatch samples at tt (`signoff sim signoff/scofab.toml sampler --corner tt --samples 10`, schematic) gave spe_ps from 41.0 to 49.4 ps with a sigma of 2.37 ps. That is 7.1 ps at 3 sigma. Both rows on the bench still held (spe_ps at most 49.4 against 60, te0_ps 33.1 to 42.1 against 20 to 55).

## Cause

We moved the gate of one device at a time by its own Vth sigma from the kit's mismatch model (a DC source in series with the gate) and found te_dec again at tt. These were development runs of the bench deck on the schematic. The largest shifts were:

| device | Vth sigma | te_dec shift |
|---|---|---|
| StrongARM latch nfet, datac side | 11.2 mV | 2.3 ps |
| StrongARM latch pfet, datac side | 10.7 mV | 2.2 ps |
| input stage nfet at the fb pin | 20.4 mV | 1.2 ps |
| input stage nfet at the ref pin | 20.4 mV | 1.2 ps |
| input stage pfet at the fb pin | 15.1 mV | 0.6 ps |
| every other device | | 0.5 ps or less |

The latch shifts are one-sided. With the latch devices at width 4, moving either latch nfet by +1 sigma shifted te_dec by 1.1 to 1.2 ps and moving it by -1 sigma shifted it by at most 0.16 ps, so these shifts do not add as a linear sum. The StrongARM decides a race here: datac is still high when the clock rises and datat takes over during evaluation, so a stronger latch device on the side that starts first moves the point a long way. The input stages matter because their nfets are small (1 um wide, 20 mV sigma) and their trip point sets the time of each edge.

## Fix

We widened the input stages to three times the detector's latch stage on both pins (pins still equal), the input pair to 4/0.3, the latch devices to 4 and the tail to 6. The skew copies keep the detector's sizes. te_dec then rose by about 13 ps, so we brought it back with a copy of the reset gate as a balanced dummy on fbs1 and a clock driver of pfet 3 and nfet 1.5. Over the same 10 seeds at tt, development runs of the bench deck then gave a sigma of 1.57 ps (4.7 ps at 3 sigma). A wider tail (10) then took about 4.7 ps off te_dec at both tt and ss, which leaves more room under the 60 ps static phase error at ss. The signoff figures are in the sampler note.
