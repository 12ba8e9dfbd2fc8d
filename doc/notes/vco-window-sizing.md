# vco bench windows sized for a ring that runs slower than its guess

## What failed

In the CI run on a clean clone (commit 0d519db) the vco bench stopped at ss with "band 6 code 0 at +0 mV: only 8 rising edges from 2e-08 s; the ring did not run", so no vco row had a figure at ss. The ring was running: the run's own waveform held 70 rising edges at the far end of the spine, at about 284 MHz (schematic, ss).

## Cause

The bench sizes each window for a fixed number of cycles at a guessed frequency, from the corner's runs that have already finished. At ss band 6 ran slower than that guess, so its first window held only 8 edges where 9 are needed. The bench took too few edges to mean a stopped ring and ended the whole bench.

## Fix

A window with three to eight edges now raises a short-window error of its own. The run is then made again with every window sized for 0.6 times the guessed frequencies, at most three times, and the bench stops only past that bound. Fewer than three edges still means a stopped ring. `signoff sim signoff/scofab.toml vco --corner ss` at commit 8bac285 then met every vco row at ss (fmin 242.0 MHz, fmax 1320.2 MHz, band overlap 44.0 %, middle halves 306.5 to 1196.3 MHz, divider 0 at 1417 MHz, schematic).
