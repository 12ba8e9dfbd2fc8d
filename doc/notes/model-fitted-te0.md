# Fitted decision point and the limit cycle after a wake

## What failed

The model takes the decision point te0 = 35 ps from the plan and a counter retiming of 200 ps. A version of the model bench that fits both at the corner (te0 37.5, 45.3 and 34.3 ps, retiming 996, 1141 and 893 ps at tt, ss and ff, from the sampler's decks and the counter's own run) was merged together with the follower transconductor and run in the CI run at 51f2ac0. Its model bench stopped at tt. The wake at N = 20 from 27 to 47 C relocked within 2.1 us, but 43 us later one fb edge lay 102.3 ps late, so the testbench's check that the last 500 of 2500 edges stay within 100 ps failed.

## Cause

After the wake the gear reached 2^-11 about 70 cycles after the release, while the code was still a fraction of an LSB high. The loop then settled into the limit cycle across the detector's step that "Limit cycle across the detector's step in the model loop" describes. The phase error falls by about 4 ps a cycle from 60 to 80 ps down to just below zero, a DN pulse of |te| + tr throws it back up, and the pattern repeats every 10 to 30 cycles. Its median lies at te0, so the sampler sees as many early as late decisions and the integral path has nothing to correct. Over 2300 locked edges the error spread from -12 to +102 ps.

The same case run again from the same fit in Icarus gave the peak error as 97.1 ps with a 200 ps retiming and 96.8 ps with te0 = 35 ps, and both passed. The limit cycle is there in every version. Whether one edge crosses 100 ps depends on small shifts of the pattern, so the relock row rests on a margin of a few picoseconds at tt.

## Fix

None yet. The fitted te0 and retiming, the 32-cycle hold of the counter and integral path after a wake (which mends the slip that made the wake at N = 20 take 7.55 us at ss with the fitted retiming) and the seeded-noise run stay on branch model3, and the model keeps the plan's values. The limit cycle must be broken in the logic first, for example by holding the coarse gears until the code lies within a fraction of an LSB of its target, or by stepping the integral path down when the detector gives DN pulses in lock. The seeded-noise run on that branch already counts 2600 to 3000 DN pulses in 10,000 locked cycles, which is the same hazard seen through noise.
