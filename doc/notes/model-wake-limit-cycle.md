# Limit cycle after a wake at tt

## What failed

Two changes were merged together with the follower transconductor and run in the CI run at 51f2ac0: a model bench that fits the decision point te0 and the counter retiming at the corner (te0 37.5, 45.3 and 34.3 ps, retiming 996, 1141 and 893 ps at tt, ss and ff, in place of the plan's 35 ps and 200 ps), and a footer under the ring's level restorer that cuts its current in standby. The model bench stopped at tt. The wake at N = 20 from 27 to 47 C relocked within 2.1 us, but 43 us later one fb edge lay 102.3 ps late, so the testbench's check that the last 500 of 2500 edges stay within 100 ps failed.

With the fitted te0 and retiming taken out again (commit c9f955c), `signoff sim signoff/scofab.toml model --corner tt` stopped in the same way on the wake to 7 C.

## Cause

After the wake the gear reaches 2^-11 about 70 cycles after the release, while the code is still a fraction of an LSB high. The loop then settles into the limit cycle across the detector's step that "Limit cycle across the detector's step in the model loop" describes. The phase error falls by about 4 ps a cycle from 60 to 80 ps to just above the detector's step, a DN pulse of |te| + tr throws it back up, and the pattern repeats every 10 to 30 cycles. Its median lies at te0, so the sampler sees as many early as late decisions and the integral path has nothing to correct. Over 2300 locked edges the error spread from -12 to +102 ps.

The same wake cases run again in Icarus from the fits of three runs at tt, with one drift table, gave these peak errors over the locked edges:

| fit | wake to 47 C | wake to 7 C |
|---|---|---|
| follower alone (200 ps retiming, te0 35 ps) | 84.1 ps | 93.3 ps |
| follower and footer | 98.9 ps | 95.9 ps, and above 100 ps in the bench's own run with its own drift table |
| follower, footer, fitted te0 and retiming | 102.3 ps | not run |

The limit cycle is there in every version, and the relock row at tt rests on a margin of a few picoseconds. The footer moves the ring fit enough to use that margin up.

## Fix

None yet. The fitted te0 and retiming, the 32-cycle hold of the counter and integral path after a wake (which mends the slip that made the wake at N = 20 take 7.55 us at ss with the fitted retiming) and the seeded-noise run stay on branch model3, and the footer on branch standby2. The model keeps the plan's values and the ring has no footer. The limit cycle must be broken in the logic first, for example by holding the coarse gears until the code lies within a fraction of an LSB of its target, or by stepping the integral path down when the detector gives DN pulses in lock. The seeded-noise run on branch model3 already counts 2600 to 3000 DN pulses in 10,000 locked cycles, which is the same hazard seen through noise.

A dwell of 4, 8, 16 or 32 cycles at each gear before it halves was tried in scofab_integ on eight wakes with the fits of the model bench at 386d44a (Icarus, the five that missed and three that met). It only moved which wakes fell into the limit cycle: with every dwell at least one wake at ss took 26.1 to 44.2 µs and one at tt 31.6 to 35.2 µs. In the limit cycle the sampler's decisions balance whatever the gear, so a dwell cannot take the loop out of it, and it was not kept.

Every miss above, and the relock misses at ss in the CI runs at 789af10 and 818dccd, came from runs with the testbench's ring walk 2.3 to 4.4 times its stated 3 ps a cycle (note on the ring's phase walk). With the walk as stated, 3 of the 36 wakes with the fits at 818dccd (model, development runs of the closed-loop testbench in Icarus) still fall into the limit cycle (ss N = 18 and 19, tt N = 16 to 47 °C), with errors up to 63.7 ps, and every wake relocks within 1.92 µs.

A crossing of zero taken as an early decision was tried in scofab_integ: a third outcome that lowers the code by at least 2⁻⁴ LSB when a decision at zero error says that fb led, with an ideal decision at zero error in the testbench (RTL change, Icarus, every wake with the fits at 818dccd). With the former walk it did not mend relock at ss: with steps of 2⁻⁴ to 2⁻⁹ LSB, two to eight wakes still missed, because the spread came from the walk. With the walk as stated it took the limit cycle out of all 36 wakes (no edge ahead of the reference, 5.7 to 7.0 ps rms, largest error 57.5 ps), and out of the one noiseless wake that had it (largest error 44.4 ps). It needs a sampler that decides at zero error, which is not built, so it was not kept.
