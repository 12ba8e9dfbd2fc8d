# DAC bench: code sweep under mismatch

## What failed

The dac bench swept all 1024 codes in one `.dc` sweep of a code voltage. At tt without mismatch a development copy of the deck took about 110 s (26,900 Newton iterations, 26 a code). With mismatch (`signoff sim signoff/scofab.toml dac --corner tt --samples 10`), every sweep point fell back to dynamic gmin stepping and a sample took about 30 minutes. A copy of sample 1 cut to 64 codes needed 64 gmin steppings in 2 minutes, and the same deck without mismatch needed none.

## Cause

Two things combine.

- An ngspice 45 `.dc` sweep does not restart Newton from the previous point's solution in practice. Every point costs about as many iterations as a fresh operating point. A lone diode fed by a fixed current takes 12 iterations for its operating point and 12 again at each of 16 sweep points where nothing changes, while the same circuit in a transient takes about 3 a time point. The DAC with ideal bias voltages took 44 iterations a code in the same way.
- With mismatch, the bias cannot be solved by plain Newton from that start on some samples, so each point falls back to gmin stepping (about 250 iterations). We ran the bias alone with a sweep of an unconnected source. Seeds 1, 3, 6 and 10 fell back at every point and seeds 2, 4, 5, 7, 8 and 9 did not. Holding vcm or the first-stage output of the vcm buffer (ota1) at its solved value by a source removed the fallback on all ten seeds, so the vcm buffer loop is where plain Newton fails. On seed 1 holding the start-up node (kick) also helped. The DAC alone with ideal bias voltages needed no gmin stepping on sample 1.

The circuit is not at fault here. Every node has a DC path, the solved operating point is the same with and without the fallback, and the operating point converges once. Raising itl2 only lets Newton wander longer. Resizing the buffer changed which seeds fell back rather than removing the fallback (a four times wider input pair cleared seeds 1, 3, 6 and 10 and broke seed 7). We therefore left the bias as it was.

## Fix

The bench now steps the codes in a slow transient staircase instead of a `.dc` sweep. Each time step starts Newton from the last solution, so the bias is solved once, at the operating point.

- `v(code)` is a bench source, floor(time / 1 ms + 0.25), and drives the 36 code lines through the same B-sources and 1 kOhm as before.
- The time step is fixed at half a hold (0.5 ms) by tmax, and trtol is opened so that truncation error does not shorten it. Every code gets the time point where it switches and one settled point.
- The steps are far longer than any time constant of the DAC, so the settled point is the DC point. Gear integration is used because trap keeps an undamped alternating error at such steps.
- Device bypass is on. It left every current of a 128-code development run unchanged and saves about a third of the time.
- The bench takes idac at the last time point of each code, and refuses a code that has fewer than two time points or whose last point is less than half a hold after it was applied.
- The compliance run forces idac in the same way, one 10 mV step a hold.

Against the `.dc` sweep at tt without mismatch, the staircase gave the same idac within 0.0009 LSB over codes 0 to 127 (development deck, schematic). Trap gave 0.005 LSB.

## Load

The bench now lists scofab_vco, so idac is loaded by the ring's own input (band 0). The ring is stopped (en low) because it would start to oscillate inside the long steps and force time steps of picoseconds. The idac pin is the ring's input diode and offset sinks whether the ring runs or not. With the ring enabled, one sample had not finished after 3 minutes.

## Results

All figures are schematic. The corners come from `signoff sim signoff/scofab.toml dac --corner tt,ss,ff --samples 0`, and the mismatch figures from `signoff sim signoff/scofab.toml dac --corner tt` (10 samples, the dac_monotonic row), both with the ring's input as load.

| figure | tt | ss | ff | 10 samples at tt | worst sample (10) |
|---|---|---|---|---|---|
| dnl_min_lsb | -0.020 | -0.022 | -0.025 | -0.723 to -0.180 | -0.723 |
| dnl_max_lsb | 0.102 | 0.027 | 0.175 | 0.237 to 0.597 | 0.456 |
| inl_max_lsb | 0.087 | 0.044 | 0.159 | 0.609 to 1.283 | 1.283 |
| carry_spread_lsb | 0.0020 | 0.0008 | 0.0007 | 0.700 to 0.990 | 0.727 |
| idac_code0_ua | 82.39 | 72.92 | 92.66 | 78.25 to 91.70 | 85.60 |
| idac_code512_ua | 100.42 | 89.00 | 112.90 | 95.82 to 111.78 | 104.79 |
| idac_code1023_ua | 118.43 | 105.04 | 133.09 | 113.36 to 131.84 | 123.90 |
| lsb_na | 35.23 | 31.41 | 39.52 | 33.88 to 39.23 | 37.44 |
| compliance_pct | 0.20 | 0.21 | 0.21 | 0.16 to 0.23 | 0.17 |

The dac_monotonic row (dnl_min_lsb of at least -1 LSB on every sample) is met with 0.28 LSB to spare on the worst sample. The largest carry spread (0.99 LSB, sample 6) points to a unit sigma near 0.25 LSB, a little above the 0.2 LSB of the first-cut estimate.

A mismatch sample now takes 100 to 125 s on one core (sweep and compliance together), and the 10-sample run took about 19 minutes. Without the ring's input as load a sample took about 75 s. Seven of the ten samples still use gmin stepping once, for the operating point at time zero, and never after it. Each code still costs about 32 Newton iterations over its two time points, so the run is above the 10 minutes that the CI budget allows for it.

## Open points

- The tail of the vcm buffer (xntl) sits at 0.16 V at tt, below its saturation voltage of 0.18 V, so its current is 7.9 uA instead of 10 uA. This does not stop the operating point from converging, but it leaves the buffer's common-mode range without margin at ss.
