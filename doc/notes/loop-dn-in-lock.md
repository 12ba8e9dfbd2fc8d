# DN pulses in the ten transistor cycles

## What failed

In the ten-cycle transistor run of the loop bench at tt (`signoff sim signoff/scofab.toml loop --corner tt`, schematic) the phase errors were 38, 31, 13, 5, 47, 51, 29, 5, 39 and 42 ps. In both 5 ps cycles the detector fired a DN pulse of about 18 fC, so two cycles corrected with the wrong sign (wrong_sign_cycles = 2, row loop_correction) and the mean DN charge came to 3.7 fC a cycle. An earlier form of the same bench gave one such cycle. The whole signoff run on a clean clone then gave 1 such cycle at tt, none at ss and 2 at ff.

## Cause

Two things meet.

- The detector's own step does not sit at zero error. The sampler bench places it 7 to 12 ps late of the input crossings over corners (te_step_ps), with a window just above it where neither output pulses. An error of +5 ps is therefore on the DN side.
- The transistor run restarts the integral path at gear 2^0, because its reset loads the code and not the gear. One LSB moves the ring by about 0.43 MHz, which walks the phase by about 9 ps a cycle, so the first cycles swing the error by about ±23 ps around the lock point. A loop that had been locked for long would run at the finest gear, where the sigma-delta wander is about 7 ps peak to peak.

## Fixes

- Load the gear with the code in the two-run form, so the transistor cycles start at the gear that the settling run reached.
- Move the detector's step back towards zero with a faster exclusion latch, which the detector's own note also asks for to bring tr towards 100 ps.

## Attempts

| attempt | change | run | wrong-sign cycles |
|---|---|---|---|
| 1 | none (gear restarted at 2^0 in the transistor run) | whole signoff run on a clean clone, schematic | 1 at tt, 0 at ss, 2 at ff |
| 2 | transistor cycles start at the settled accumulator and gear, read from the integral path's trace | `signoff sim signoff/scofab.toml loop --corner tt`, schematic | 2 at tt |
| 3 | the detector's faster exclusion latch and input inverters, steps of 5 ps at the compared edges, held and step runs | CI run on a clean clone at 0d519db (tt, ff) and `signoff sim signoff/scofab.toml loop --corner ss` at fcb562e, schematic | 0 of 11 at tt, ss and ff |

In attempt 2 the settling run ended at gear 4, because the loop approached its lock point from one side after the acquisition's overshoot and the sampler changed sign only four times. The ten transistor cycles then read 44, 35, 16, 2 and 40 ps before the 200 ps step and -152, -84, 2, 78 and 90 ps after it. Both cycles at +2 ps gave DN pulses of about 20 fC. The wander is no longer set by the gear. It comes from the sigma-delta, whose one-LSB toggles move the phase by about 9 ps a cycle, and the proportional path lets that build to about ±20 ps around the lock point. The detector's step, 7 to 12 ps late of the input crossings, is therefore still inside the wander. The row stays on the pending list until the detector's step is moved, which is the third attempt.

With the third attempt the row is met at every corner. At ss the same runs miss lock and spe, which is a separate regression on the pending list.
