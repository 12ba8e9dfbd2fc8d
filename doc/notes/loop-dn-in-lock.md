# DN pulses in the ten transistor cycles

## What failed

In the ten-cycle transistor run of the loop bench at tt (`signoff sim signoff/scofab.toml loop --corner tt`, schematic) the phase errors were 38, 31, 13, 5, 47, 51, 29, 5, 39 and 42 ps. In both 5 ps cycles the detector fired a DN pulse of about 18 fC, so two cycles corrected with the wrong sign (wrong_sign_cycles = 2, row loop_correction) and the mean DN charge came to 3.7 fC a cycle. An earlier form of the same bench gave one such cycle. The whole signoff run on a clean clone then gave 1 such cycle at tt, none at ss and 2 at ff.

## Cause

Two things meet.

- The detector's own step does not sit at zero error. The sampler bench places it 7 to 12 ps late of the input crossings over corners (te_step_ps), with a window just above it where neither output pulses. An error of +5 ps is therefore on the DN side.
- The transistor run restarts the integral path at gear 2^0, because its reset loads the code and not the gear. One LSB moves the ring by about 0.43 MHz, which walks the phase by about 9 ps a cycle, so the first cycles swing the error by about ±23 ps around the lock point. A loop that had been locked for long would run at the finest gear, where the sigma-delta wander is about 7 ps peak to peak.

## Fix, not yet made

- Load the gear with the code in the two-run form, so the transistor cycles start at the gear that the settling run reached (the register block of release two gives the logic a gear override).
- Move the detector's step back towards zero with a faster exclusion latch, which the detector's own note also asks for to bring tr towards 100 ps.

Until both are done the row stays on the pending list with its best figure. This is the first recorded attempt.
