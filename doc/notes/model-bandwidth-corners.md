# Bandwidth outside its limits at the slow and fast corners

The proportional path alone sets the bandwidth, and the logic trims Icp from the ring's slope, counted in fb edges between codes 256 and 768 with the pump off. The plan's premise is that pump, transconductor and DAC scale together, so that the slope predicts Kvp Icp Rp / N. The model bench judges the -3 dB point for every N, every band whose middle half reaches 50 N MHz, the trim code that the logic sets and its two neighbours. After two attempts the rows bandwidth_low and bandwidth_high were met at tt and missed at ss and ff, because the corners sat too far apart for the specification's window of 1.5 to 3 MHz. In the third attempt the ring's transconductor was changed so that its gain follows Rp, and both rows and the peaking row are now met at tt, ss and ff.

## Third attempt

### What changed

- The transconductor in scofab_vco is now an nfet follower (w=16 l=1) from vprop into 21 um of res_high_po, mirrored 1:1 into the ring's input as before. The pair on vbn tails is gone. "Proportional transconductor headroom" gives the cause (the tails' output conductance set part of the gain and rose with temperature) and the development deck's figures. There gm Rp moves by a ratio of 0.97 from ff to ss, against 1.44 before, and gm is 30.7 uA/V at tt against 31.0.
- The ring fit now runs a deck again at a finer time step when a window reads as unsettled only because the ring outran its guessed frequency. At ff the follower's larger current put band 6, code 768 at 44 steps a cycle, and the cycles scattered by 0.36 % in a window that had settled. Before, such a run failed the fit instead of being repeated.
- The model bench reads each modulation frequency from two records of different lengths, and from a third where they disagree, as "Peaking at ss" describes.
- Ktrim stays 4672. The median rule of "Real-number loop model" at tt gives ktrim_fit 4670.8 with the follower. Rounded to 4671 it would change the trim only for a slope count of exactly 128, which no case counts at tt, ss or ff, so the logic and its bench are unchanged. ktrim_fit is 4746 at ss and 4587 at ff.

### What it gave

All figures are from `signoff sim signoff/scofab.toml model --corner C --out build/model-C`, the model loop fitted at the corner to the schematic blocks (no extracted layout), with the code of this note's commit. The machine was loaded to 7 to 10 during the runs.

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz (row bandwidth_low, at least 1.5) | 1.694 | 1.662 | 1.709 |
| bw_max_mhz (row bandwidth_high, at most 3) | 2.553 | 2.653 | 2.365 |
| -3 dB point at the trim code alone (MHz) | 1.746 to 2.418 | 1.725 to 2.518 | 1.749 to 2.292 |
| peaking_db (row peaking, at most 1.5) | 0.18 | 0.23 | 0.17 |
| search_misses (row calibration) | 0 | 0 | 0 |
| crossover from the equations (MHz) | 1.43 to 1.87 | 1.36 to 1.85 | 1.48 to 1.85 |
| trim codes set | 13 to 22 | 9 to 17 | 16 to 25 |
| ktrim_fit | 4671 | 4746 | 4587 |
| fitted gm (uA/V) and gm Rp | 29.40, 0.118 | 24.48, 0.116 | 35.15, 0.119 |
| kvp_mhz_per_v | 443.0 | 535.3 | 462.4 |
| kvp_held_error_pct | -7.9 | -7.9 | -7.8 |
| rail_margin_lsb (row temperature_tracking) | 309 | 224 | 376 |
| relock_us (row relock) | 1.91 | 1.51 | 1.71 |
| bw_uncertainty_pct, largest | 3.0 | 1.3 | 1.8 |
| frequencies read a third time, of all | 10 of 150 | 17 of 140 | 13 of 180 |
| wall time of the run, fits, model loop, ramps and wakes (min) | 14.1, 3.1, 8.0, 2.9 | 12.8, 2.3, 5.8, 4.7 | 17.7, 5.0, 8.4, 4.2 |

At tt the lowest point is N = 20 in band 2 at the neighbour below the trim code (code 764, trim 21, 1.694 MHz), and the highest N = 19 in band 1 at the neighbour above (code 269, trim 14, 2.553 MHz). At ss the lowest is N = 14 in band 3 (code 731, trim 16, 1.662 MHz) and the highest N = 20 in band 0 (code 284, trim 10, 2.653 MHz). At ff the lowest is N = 16 in band 5 (code 737, trim 23, 1.709 MHz) and the highest N = 17 in band 3 (code 295, trim 18, 2.365 MHz). The margins are 13% and 15% at tt, 11% and 12% at ss, and 14% and 21% at ff. The largest uncertainty, 3.0% at tt, is N = 20 in band 1 at trim 14.

The distance between the corners is gone, and the ratio of the fitted gm Rp from ff to ss is 0.97. The spread within a corner grew instead, most at tt, where the second attempt gave 1.88 to 2.18 MHz. The fitted ring at tt now has an exponent of 0.50 and a shunt of 74 uA, against 0.84 and 48 uA with the former pair, although the vco bench's tuning at tt moved by 0.4 % or less. The fit takes the follower's curvature in vprop into the shunt and the exponent (see the Kvp law below), and the more curved law spreads the chord against the local slope that "Cause" describes. We have not traced this further.

The ss run with the former measurement, on branch bandwidth3 (78959b0), gave 1.648 to 2.677 MHz and a peaking of 1.536 dB, and its ff run 1.708 to 2.352 MHz and 0.16 dB.

### Peaking at ss

In the ss run on branch bandwidth3 the peaking row read 1.536 dB from one record. At N = 13 in band 2 and trim 11 the response was +0.30 dB at 0.479 MHz, +1.54 dB at 0.958 MHz and -0.72 dB at 1.437 MHz, and every other case at ss stayed at or below 0.21 dB. The same case run again from the same fit with records at 0.78 to 1.20 MHz gave -0.24 to -0.67 dB, with -0.41 dB at 0.962 MHz. The point was a tone of the integral path's sigma-delta that fell on that one record's bin, and not a peak of the loop.

A tone of the sigma-delta is not part of the loop's response to the reference and depends on the integral path's history, while a peak of the loop reads the same in every record. The bench now records each frequency twice, for at least 1000 and at least 1300 reference cycles one after the other, so the two records see different sigma-delta histories. Two gains within 0.3 dB of each other give their mean. Otherwise a further run records those frequencies for at least 1700 cycles, and the median of the three is taken. No limit is eased and no frequency is left out, and a peak of the loop that reads in two of three records still sets the figure. The unit tests check that a second-order loop with a 2 dB peak reads 2.00 dB, and that a tone planted on any one of the three records, which lifts that record by more than 1 dB, does not move the median.

The case of that record was run again with the new measurement from the bandwidth3 fit (Icarus, the bench's harness). Trim 11 now read +0.20, +0.85 and +0.36 dB at 0.479 MHz in its three records and +0.09, -0.24 and -0.37 dB at 0.958 MHz, so with the changed plan the tones fell on other records, and the points came to +0.36 and -0.24 dB. In the runs above 10 to 17 frequencies a corner needed a third record, and the peaking is 0.18 dB at tt, 0.23 dB at ss and 0.17 dB at ff. The model loop took 5.8 minutes at ss, against 4.8 minutes in the bandwidth3 run on a machine loaded to about 12, and 8.0 minutes at tt.

### Transistor loop

The loop bench was run with the follower at tt, ss and ff (`signoff sim signoff/scofab.toml loop --corner C --out build/loop-C`, schematic, 25.5, 19.7 and 25.2 minutes of wall time). The tt run had the code of the merge before the measurement change. The loop bench does not use the bandwidth sweep, so that change does not touch it.

| figure | tt | ss | ff | CI run at f181f2f (tt, ss, ff) |
|---|---|---|---|---|
| hold_error_ps (rows lock_typical and lock, at most 100) | 53.1 | 87.2 | 44.4 | 54.2, 62.0, 53.9 |
| spe_ps (row spe, at most 60) | 41.9 | 59.6 | 37.2 | 40.9, 42.9, 32.6 |
| spur_dbc (row spur, at most -30) | -44.1 | -44.1 | -42.1 | -44.1, -43.3, -43.5 |
| power_mw (row power, at most 14) | 4.93 | 4.23 | 5.55 | 4.94 at tt |
| step_error_pct (row model_agreement, at most 20) | 13.6 | 10.3 | 4.6 | 18.6, 12.2, 12.1 |
| decision_to_dac_ns (row decision_to_dac, at least 9) | 10.22 | 10.17 | 10.27 | 10.22, 10.17, 10.21 |
| count_misses and wrong_sign_cycles (rows loop_count and loop_correction) | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| settling run's end, cycles and gear | 60, 2^-6 | 60, 2^-9 | 50, 2^-6 | 80, 2^-6; 50, 2^-9; 70, 2^-8 |
| held transistor run, hold error and static phase error (ps) | 39.8, 33.5 | 58.2, 44.5 | 34.9, 31.2 | |

Every row is met, but at ss the settling run's last 20 cycles leave only 0.4 ps to the spe limit and 12.8 ps to the lock limit, against 17.1 and 38.0 ps in the CI run. Its phase error wanders between 16 and 87 ps there with a period of about 15 cycles at gear 2^-9, and its mean is 59.6 ps, while the held transistor run starting from its end gives 44.5 ps. The loop bench holds trim 16 at every corner, and Kvp at ss is now 19% lower than with the former pair. We have not traced the wander further.

### What is left

- The model's Kvp law misses the held-out band 3 point by -7.9% at tt and ss and -7.8% at ff, against +6.1%, +3.1% and 0.0% in the CI run. We have not traced this. The likely cause is that the follower's gain rises a little above vcm while the fit takes one vprop pair about vcm and one step above it, so that the shunt and the exponent take up the curvature (the shunt is 71 uA at ss). The bandwidth figures do not include this error.
- The model still scales gm with the constant-gm current when the die temperature moves, while the follower's gm now falls by 6% from -40 to 125 C at tt. This touches only the temperature and relock runs.
- The settling run of the loop bench at ss holds spe at 59.6 ps against the limit of 60 ps, as "Transistor loop" describes. The row has no margin left, so the wander must be traced before anything else in the loop changes.

### Oscillator rows

The vco bench was run at ss on branch bandwidth3 with two ngspice processes (37 minutes of wall time), and at tt and ff here with one (`signoff sim signoff/scofab.toml vco --corner C --out build/vco-C`, schematic, 17 and 20 minutes of wall time). Every row is met at every corner.

| figure | tt | ss | ff | CI run at f181f2f (tt, ss, ff) |
|---|---|---|---|---|
| fmin_mhz (row range_low, at most 600) | 303.5 | 236.9 | 410.4 | 302.3, 242.0, 396.8 |
| fmax_mhz (row range_high, at least 1000) | 1595.5 | 1310.9 | 2020.6 | 1592.9, 1320.0, 1989.9 |
| overlap_pct (row band_overlap, at least 5) | 36.7 | 45.1 | 32.3 | 36.9, 44.0, 33.7 |
| mid_overlap_mhz (row mid_overlap, at least 0) | 65.9 | 68.4 | 74.9 | 66.0, 67.1, 77.3 |
| mid_low_mhz (row mid_low, at most 600) | 368.5 | 301.6 | 486.0 | 367.3, 306.5, 472.5 |
| mid_high_mhz (row mid_high, at least 1000) | 1453.5 | 1186.1 | 1845.7 | 1450.8, 1196.2, 1813.3 |
| divider_misses (row divider), at the ring's top | 0 at 1735 MHz | 0 at 1424 MHz | 0 at 2205 MHz | 0 at 1696, 1417 and 2111 MHz |
| kvp_mhz_per_v, band 3 code 512 | 308.0 | 270.6 | 387.8 | |
| drift_span_pct, held code over temperature | 3.63 | 2.26 | 1.23 | |

Kvp now follows 1/R, so Kvp Rp at band 3, code 512 is 1235, 1282 and 1316 MHz kOhm/V at tt, ss and ff. The follower's current at a code rises by about 1.8 uA at ff, which lifts the ff figures above by 1.5 to 3.4 % against the CI run.

### Standby rows

The standby bench holds scofab_vco, so it was run at every corner with the follower (`signoff sim signoff/scofab.toml standby --corner C --out build/standby-C`, schematic, about 2 minutes each). Every row is met.

| figure | tt | ss | ff | CI run at f181f2f (tt, ss, ff) |
|---|---|---|---|---|
| standby_ua (row standby_current, at most 500) | 301.7 | 292.2 | 326.9 | 310.0, 307.8, 450.1 |
| restart_ns (row standby_restart, at most 40) | 11.42 | 14.40 | 9.83 | 11.45, 14.29, 9.71 |
| wake_shift_pct (row standby_wake_shift, within 0.5) | -0.013 | -0.011 | -0.002 | -0.006, -0.005, -0.008 |
| standby_divider_edges (row standby_divider) | 0 | 0 | 0 | 0, 0, 0 |

The standby current at ff fell by 123 uA. The former pair's two 10 uA tails stayed on in standby with the bias, and the follower carries 10.5 uA at ff, so the transconductor accounts for about 10 uA of this. We have not traced the other 113 uA. The ring's floating nodes and level restorer drew 149 uA of the standby current at ff before, and their state depends on the ring's input node.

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
