# Bandwidth outside its limits at the slow and fast corners

The proportional path alone sets the bandwidth, and the logic trims Icp from the ring's slope, counted in fb edges between codes 256 and 768 with the pump off. The plan's premise is that pump, transconductor and DAC scale together, so that the slope predicts Kvp Icp Rp / N. The model bench judges the -3 dB point for every N, every band whose middle half reaches 50 N MHz, the trim code that the logic sets and its two neighbours. After two attempts the rows bandwidth_low and bandwidth_high were met at tt and missed at ss and ff, because the corners sat too far apart for the specification's window of 1.5 to 3 MHz. In the third attempt the ring's transconductor was changed so that its gain follows Rp, and both rows are now met at ss and ff. The model bench has not been run at tt with the new ring.

## Third attempt

### What changed

- The transconductor in scofab_vco is now an nfet follower (w=16 l=1) from vprop into 21 um of res_high_po, mirrored 1:1 into the ring's input as before. The pair on vbn tails is gone. "Proportional transconductor headroom" gives the cause (the tails' output conductance set part of the gain and rose with temperature) and the development deck's figures. There gm Rp moves by a ratio of 0.97 from ff to ss, against 1.44 before, and gm is 30.7 uA/V at tt against 31.0.
- The ring fit now runs a deck again at a finer time step when a window reads as unsettled only because the ring outran its guessed frequency. At ff the follower's larger current put band 6, code 768 at 44 steps a cycle, and the cycles scattered by 0.36 % in a window that had settled. Before, such a run failed the fit instead of being repeated.
- Ktrim stays 4672. ktrim_fit is 4590 at ff and 4744 at ss, within 2% of it. The median rule of "Real-number loop model" is taken at tt, which has not been run, so Ktrim has not been refitted. At tt the development deck puts gm Rp 1% below its former value.

### What it gave

All figures are from `signoff sim signoff/scofab.toml model --corner C --out build/model-C` with the code of this note's commit, the model loop fitted at the corner to the schematic blocks (no extracted layout). The tt corner was not run in this attempt, because the ff run alone took 32 minutes on the loaded machine.

| figure | ss | ff |
|---|---|---|
| bw_min_mhz (row bandwidth_low, at least 1.5) | 1.648 | 1.708 |
| bw_max_mhz (row bandwidth_high, at most 3) | 2.677 | 2.352 |
| -3 dB point at the trim code alone (MHz) | 1.725 to 2.511 | 1.748 to 2.301 |
| peaking_db (row peaking, at most 1.5) | 1.536 (missed, one record) | 0.16 |
| search_misses (row calibration) | 0 | 0 |
| crossover from the equations (MHz) | 1.36 to 1.85 | 1.48 to 1.85 |
| trim codes set | 9 to 17 | 16 to 25 |
| ktrim_fit | 4744 | 4590 |
| fitted gm (uA/V) and gm Rp | 24.49, 0.116 | 35.12, 0.119 |
| kvp_mhz_per_v | 535.7 | 461.7 |
| kvp_held_error_pct | -7.9 | -7.7 |
| rail_margin_lsb (row temperature_tracking) | 222 | 376 |
| relock_us (row relock) | 1.75 | 1.71 |
| bw_uncertainty_pct, largest | 2.4 | 5.7 |
| wall time, fits, model loop, ramps and wakes (min) | 7.7, 4.8, 5.9 | 21.1, 6.6, 4.1 |

At ss the lowest point is N = 14 in band 3 at the neighbour below the trim code (code 731, trim 16, 1.648 MHz), and the highest N = 20 in band 0 at the neighbour above (code 284, trim 10, 2.677 MHz). At ff the lowest is N = 14 in band 6 (code 691, trim 22, 1.708 MHz), and the highest N = 20 in band 2 (code 277, trim 17, 2.352 MHz). The margins are 10% and 11% at ss, and 14% and 22% at ff. The ff run was made on a machine loaded to about 12, which explains its long fits.

### Peaking at ss

The peaking row reads 1.536 dB at ss, from one record. At N = 13 in band 2 and trim 11 the response is +0.30 dB at 0.479 MHz, +1.54 dB at 0.958 MHz and -0.72 dB at 1.437 MHz, and every other case at ss stays at or below 0.21 dB. The same case run again from the same fit with records at 0.78 to 1.20 MHz (Icarus, the bench's harness and plusargs, other plan) gives -0.24 to -0.67 dB, with -0.41 dB at 0.962 MHz. The point is therefore a tone of the integral path's sigma-delta that fell on that one record, as "Real-number loop model" describes for the -3 dB point, and not a peak of the loop. The peaking figure takes the largest point as measured, so the row is missed at ss in this run. We have not changed the measurement.

### What is left

- The model's Kvp law misses the held-out band 3 point by -7.9% at ss and -7.7% at ff, against +3.1% and 0.0% in the CI run. We have not traced this. The likely cause is that the follower's gain rises a little above vcm while the fit takes one vprop pair about vcm and one step above it, so that the shunt and the exponent take up the curvature (the shunt is 71 uA at ss and 78 uA at ff). The bandwidth figures do not include this error.
- The model still scales gm with the constant-gm current when the die temperature moves, while the follower's gm now falls by 6% from -40 to 125 C at tt. This touches only the temperature and relock runs.
- The loop bench (model_agreement) has not been run with the follower, and neither has the model bench at tt.

### Oscillator rows

The vco bench was run at ss, the corner with the smallest margins to range_high and mid_high and the one where the follower's current falls (`signoff sim signoff/scofab.toml vco --corner ss --out build/vco-ss`, schematic, 37 minutes of wall time and 64 of one core). Every row is met. The tt and ff corners were not run.

| figure (ss) | follower | CI run at b71f770 |
|---|---|---|
| fmin_mhz (row range_low, at most 600) | 236.9 | 242.0 |
| fmax_mhz (row range_high, at least 1000) | 1310.9 | 1320.2 |
| overlap_pct (row band_overlap, at least 5) | 45.1 | 44.0 |
| mid_overlap_mhz (row mid_overlap, at least 0) | 68.4 | 67.0 |
| mid_low_mhz (row mid_low, at most 600) | 301.6 | 306.5 |
| mid_high_mhz (row mid_high, at least 1000) | 1186.1 | 1196.3 |
| divider_misses (row divider), at the ring's top | 0 at 1424 MHz | 0 at 1417 MHz |
| kvp_mhz_per_v, band 3 code 512 | 270.6 | 332.4 |
| drift_span_pct, held code over temperature | 2.26 | 3.05 |

Kvp at ss is 19% lower than before, because gm now follows 1/R and Rp is 18% above its tt value there.

## Second attempt

### What changed

- The model bench now trims through the logic. Its harness holds scofab_search and scofab_trim, counts the slope over 8 windows of 64 cycles at each end and sets round(Ktrim / slope) pump units, of which 16 are fixed. The harness's own rule (Ktrim 238 on a 64-cycle count, with the trim code and not the whole current proportional to 1/slope) is gone.
- Ktrim is held once, in scofab_trim_pkg, and was fitted to the release-two ring at tt by the rule in "Real-number loop model" (crossover at 2 pi 1.6 MHz, median over the cases). It is 4672, against 4096 before.
- The closed-loop testbench behind search_misses now gives its ring the fitted shunt, and the divider model no longer loses an fb edge when the ring speeds up more than twofold within a period. "Closed-loop logic bench" describes both, and with them search_misses is 0 at every corner.

### What it gave

All figures are from `signoff sim signoff/scofab.toml model --corner C --out build/model-C` with the code of this note's commit, the model loop fitted at the corner to the schematic blocks (no extracted layout).

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz (row bandwidth_low, at least 1.5) | 1.878 | 2.209 | 1.425 (missed) |
| bw_max_mhz (row bandwidth_high, at most 3) | 2.175 | 3.104 (missed) | 1.720 |
| -3 dB point at the trim code alone (MHz) | 1.951 to 2.085 | 2.311 to 2.964 | 1.481 to 1.674 |
| peaking_db (row peaking, at most 1.5) | 0.22 | 0.11 | 0.56 |
| search_misses (row calibration) | 0 | 0 | 0 |
| crossover from the equations (MHz) | 1.58 to 1.66 | 1.74 to 2.14 | 1.28 to 1.40 |
| trim codes set | 13 to 22 | 10 to 18 | 15 to 24 |
| ktrim_fit | 4672 | 3922 | 5614 |
| bw_uncertainty_pct, largest | 3.7 | 3.0 | 5.9 |
| wall time, fits and Icarus (min) | 8.8 (6.3, 2.4) | 7.9 (6.1, 1.8) | 20.2 (17.1, 3.1) |
| CPU time (min) | 14.2 | 12.8 | 30.6 |

At ss the three cases over 3 MHz are the neighbour above the trim code at the low codes of the fastest bands: N = 20 in band 0 (code 264, 3.104 MHz), N = 13 in band 2 (code 305, 3.096 MHz) and N = 16 in band 1 (code 312, 3.074 MHz). At ff the nine cases below 1.5 MHz are the top codes of the slow bands (codes 559 to 755), at the trim code or the neighbour below it, lowest N = 14 in band 6 (code 738, trim 22, 1.425 MHz). The largest uncertainty, 5.9% at ff (N = 13, band 5, trim 16), lies in neither extreme.

Against the first attempt (CI run), the ratio of highest to lowest within each corner fell from 1.36 (tt), 1.63 (ss) and 1.38 (ff) to 1.16, 1.41 and 1.21, because Icp now follows 1/slope in full. What is left is the distance between the corners.

### Cause

The slope count is 512 Tref (f768 - f256) / N and scofab_trim sets Icp = Istep Ktrim / slope. The transconductor adds gm (vprop - vcm) to the same ring current as the DAC, so Kvp divided by the ring's slope per DAC code is gm divided by the DAC's current per code, whatever the band, N, the ring's exponent and its shunt. Put together,

    wc = Kvp Icp Rp / N = (Ktrim fref / 512^2) (gm Rp) (Istep / LSB) (local slope / chord)

where LSB is the DAC's current a code and the last factor compares the ring's slope at the lock code with its chord from code 256 to 768. With the last factor at 1 this gives 2 pi 1.60 MHz at tt for Ktrim 4672.

| corner | gm (uA/V) | Rp (kOhm) | gm Rp | Istep / LSB | ktrim_fit |
|---|---|---|---|---|---|
| tt | 29.08 | 4.011 | 0.117 | 96.97 | 4672 |
| ss | 29.42 | 4.738 | 0.139 | 97.09 | 3922 |
| ff | 28.58 | 3.393 | 0.097 | 96.84 | 5614 |

- Istep / LSB holds within 0.3%, because the pump and the DAC both take vbt, so the slope count removes the corner of the DAC and of the pump's current.
- gm Rp moves by a ratio of 1.44 from ff to ss. Rp follows the res_high_po corner (+18% at ss, -15% at ff), and the fitted transconductance does not (28.6 to 29.4 uA/V), although its degeneration is a 28 kOhm res_high_po resistor. Nothing that the logic counts sees this ratio.
- The chord against the local slope spreads each corner by itself, most at ss, where the ring's exponent is 0.63 and its shunt 61 uA. Its slope at code 264 is 1.10 times the chord, and at code 760 0.92 times.
- The two trim neighbours add about ±3.5%, since the trim is 26 to 40 units.

In these runs the model loop measured the -3 dB point 1.4 to 2.2% above the equations (median at each corner, every case from -3% to +7%), so the figures above follow from the fits.

### What the logic can and cannot do

A slope measured about the lock code, instead of the chord, removes the last factor. We worked this out on the three fits of the CI run with the sampled-data equations. A slope counted at the exact lock code would put the -3 dB points at 1.44 to 2.76 MHz with Ktrim 4672, and at 1.53 to 2.95 MHz with Ktrim 4900, the best single value. The margins would be 2% at both ends, while the model loop measures 1 to 3% above the equations and up to 7% above them at a few codes. It would also cost the logic a division for the lock code and two more counts of 512 cycles. We did not make it, because it cannot meet both rows with a margin that the model's accuracy can show.

No count that the logic can make with the pump off sees Rp or gm, so the ratio of 1.44 between the corners stays. Together with the neighbours it leaves less than the factor of 2 that the limits allow.

### Circuit change, for the owners of the pump and the ring

gm Rp must hold over corners. The transconductor's gm should be set by its res_high_po degeneration, matched in kind and layout to Rp, with the pair's own 1/gm small beside it. Today the fitted gm stays flat over corners, so something other than the degeneration sets it. With gm Rp held at its tt value and every other fit unchanged, the equations give 1.86 to 2.12 MHz at tt, 1.81 to 2.47 MHz at ss and 1.74 to 2.09 MHz at ff with the present logic and Ktrim, about 15% clear of both limits. Sharing the DAC's bias with the transconductor alone would not do it, because Rp by itself moves by a ratio of 1.40 over corners.

A Kvp measurement in the slope state, with vprop pushed off vcm by a known step, would see gm but not Rp, so it would need Icp Rp to be held as well.

## First attempt

The harness trimmed by its own rule, the trim code set to round(238 / slope) on a 64-cycle count, with the ring fitted in its release-one form. The model bench met both rows at tt and missed one at each other corner: 3.28 MHz at ss (N = 20, band 0) and 1.31 MHz at ff (N = 18, band 4). The CI run on a clean clone with the release-two ring (commit 0d519db) gave 1.49 to 2.03 MHz at tt, 1.90 to 3.10 at ss and 1.14 to 1.57 at ff. The pump keeps 16 fixed units below its trimmed part, so that rule removed only about half of a change in the slope, and its Ktrim had been chosen on the release-one ring.

## Third attempt, not merged

The transconductor's two tail sources had only 0.17 to 0.19 V across them, and their output conductance set part of its gain and rose with temperature, so gm did not follow its res_high_po degeneration. An nfet follower from vprop into about 21 kOhm of res_high_po, mirrored into the ring's input as before, moves gm Rp by 0.97 from ff to ss against 1.44 (development deck of the bias and transconductor). Kvp at tt stays within 1 %.

With it the model bench (`signoff sim signoff/scofab.toml model --corner C`, schematic fits) gave bw_min_mhz 1.648 and bw_max_mhz 2.677 at ss, and 1.708 and 2.352 at ff, so both rows are met there. peaking_db read 1.536 at ss from one record (N = 13, band 2, trim 11, +1.54 dB at 0.958 MHz between +0.30 and -0.72 dB at its neighbours). The same case with records from 0.78 to 1.20 MHz gives at most -0.24 dB, so the record holds a tone of the integral path's sigma-delta rather than a peak. The follower is kept on branch bandwidth3 (78959b0) and is not in the netlists, because peaking would then miss at ss and neither the model bench at tt nor the loop bench has run with it. The peaking measurement must first reject such a tone, and Ktrim must be refitted at tt.
