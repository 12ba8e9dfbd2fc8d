# Limit cycle across the detector's step in the model loop

## What failed

In the first sweeps of the model bench (`signoff sim signoff/scofab.toml model --corner tt` and `--corner ss`, model loop fitted to the schematic blocks), some cases found no -3 dB point. At tt it was N = 12, band 6 at its first trim code. At ss it was every trim code of N = 12 in bands 4 and 5. Their phase error ramped down by 8 to 13 ps a cycle from about 55 ps to -7 ps, a DN pulse threw it back up, and the pattern repeated every seven or eight cycles. The measured gain then reached +7 dB. The other cases locked at 35 ps.

## Cause

The harness loaded the code that it interpolated from the two slope counts, which can be one count, or about 40 LSB, off, and let the RTL acquire with its own gear. Two things then went wrong.

- The gear halves at every sign change of the sampler, and the proportional path carries the error across te0 every few cycles, so the gear reached 2^-11 within about 30 cycles at tt while the code was still about one LSB off. One LSB at 600 MHz moves the held error by about 45 ps, which took it below zero.
- Below zero error the detector's charge jumps from +Icp tr to -Icp tr, with tr = 196 ps at tt and 204 ps at ss, against te0 = 35 ps. A loop whose code is a little high holds its frequency with a DN pulse every few cycles, and the sawtooth that follows has its median at te0. The sampler sees as many early as late decisions, so the integral path has nothing to correct and the limit cycle is stable. At ss this happened at every gear the harness tried (2^0, 2^-3 and 2^-6, held), so it is not only a matter of the gear-down.

This is the limit cycle of finding 5 of the design review, reached through the code rather than through noise, and it follows from te0 lying below 0.2 tr (finding 13).

## Fix

The bandwidth rows are judged on a loop that holds te0, so the harness now starts every trim code at its own equilibrium: the code where the ring, with vprop at vcm plus the mean offset Icp (te0 + tr) Rp / Tref of one UP pulse a cycle, runs at N times the reference, with its 11 fraction bits, and the gear at 2^-11. Every case at tt, ss and ff then holds about 35 ps and the sweep finds its -3 dB point at every trim code. Acquisition itself is left to the logic bench.

The limit cycle is a hazard of the design and not only of the harness. The faster detector of release two (tr at most 130 ps, te0 at least 0.2 tr) moves the step away from the lock point. The logic's acquisition should hold its coarse gears until the code is within a fraction of an LSB, and the logic bench and the seeded-noise run should each count DN pulses in lock, with a case that starts one count off in a slow band at ss.
