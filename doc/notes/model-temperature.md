# Temperature tracking and relock on the model

The model bench judges the rows temperature_tracking and relock on the closed-loop testbench of the logic (rtl/tb/scofab_ctrl_loop_tb.sv), which holds scofab_ctrl and the real-number models fitted at the corner. The ring's frequency at a held code follows a drift table that the bench measures on transistors at the same corner. Both parts live in scofab/temperature.py and run at the end of benches/model.py.

## Held-code drift

The bench holds code 512 of the band whose code-512 frequency, by the fitted ring, lies nearest 1 GHz. It runs that point with the vco bench's deck (`vco.sweep`, bias, DAC, ring, output buffer and prescaler load) at the corner's own temperature and at the temperatures of `vco.drift_temperatures`: 20 C inward of the corner's temperature (both ways at tt) and each end of -40 to 125 C that is not the corner's. Each run sets its temperature with a second `.temp` line, and the vco bench's check of ngspice's "Doing analysis at TEMP" line applies. The five or three runs share the bench's two workers.

The drift table holds f(T) / f(T corner) at these points, and the testbench interpolates it linearly. Once a reference cycle it scales the ring current past the fitted shunt by ratio^(1/a), so that the ring's frequency at the code of that cycle moves by exactly the ratio. The same table is applied to every band and code, since the bench measures one point only.

## Ramps

Each ramp starts with a cold start from reset at the corner's temperature, waits for the integral path to reach its finest gear (2^-11 LSB a cycle), and then moves the temperature linearly to one end of the range, through every point of the table on the way, and holds it there for 500 cycles. The figure is the smallest distance of the code from 0 or 1023 from the first cycle of the ramp to the end of the hold.

The ramp rate is the larger of two figures:

- 1 C/ms, which we take as the fastest the die can move.
- The rate at which the steepest segment of the predicted code path asks for 3/4 of the finest gear's slew (2^-11 LSB a cycle, 24.4 LSB/ms).

The second is the larger at every corner run so far. Because that rate stays inside the slew, the code follows the drift as it would at any slower rate, with the same path and no more lag. A ramp much faster than the slew shows a margin that is too large, since the code lags behind the drift. With the nominal fit of the logic bench, a 4 % drift in 6000 cycles (about 560 C/ms) moved the code by 3 LSB only, and the lock pin stayed high while fb was 3.8 ns late, which the testbench's lock check reported.

A ramp at the tracking rate takes 190 000 to 220 000 reference cycles and about a minute of one core in Icarus at tt, and 300 000 to 380 000 cycles at ss and ff, where one ramp crosses the whole range (note on the cost of the model bench). The bench therefore ramps only the worst ratio towards each end. It takes the band and code of every N from the cold starts of the calibration row, predicts the code at every point of the table from the fitted ring law (the law that the testbench's ring follows), and ramps the N with the smallest predicted distance from a rail. The predicted distance of every N is printed in the bench's log. An N whose cold start did not lock has no code to ramp from, and only the calibration row counts it. The ramped figure agrees with the prediction within 1 LSB at tt, the difference being the sigma-delta's dither and the proportional path's offset.

## Relock

The wake case locks from reset at the corner's temperature, waits for the finest gear, and enters standby through the control register. In standby the ring stops, the divider is held in reset, the pump is off, the codes and the trim are held, and the bias stays up. The temperature then moves 20 C inward (both ways at tt), the drift table sets the ring's new frequency at the held code, and after 50 cycles the register wakes the loop. The logic restarts the integral path in frequency-aided acquisition from the held band and code, with no band search unless the code reaches a rail.

The relock time runs from the ring's release to the first fb edge after which every edge lies within 100 ps of the reference, over 2500 fb edges (50 us). The last 500 edges must all lie within 100 ps, the loop must end locked, and no check may fail after standby, or the bench stops. The bench wakes every N from 12 to 20, and relock_us is the longest of these wakes. The divider and ring wake as the transistors do, so the first fb edge comes the fitted restart time after the release (note on the first fb edge after a wake).

## Results

All figures come from the model loop, fitted at each corner to the schematic blocks (no extracted layout), by `signoff sim signoff/scofab.toml model --corner C --out build/model-C`. All three runs were made at commit 54bc1a8, and the later commits only move the bench's imports and the error class. Both parts ran once a corner with the seeds fixed.

| figure | tt | ss | ff |
|---|---|---|---|
| held point (band, code 512 at the corner) | band 1, 1094.04 MHz | band 1, 910.91 MHz | band 3, 982.76 MHz |
| drift at -40 C (%) | -2.99 | -5.80 | corner |
| drift 20 C inward (%) | -0.39 (7 C), +0.07 (47 C) | +0.37 (105 C) | +1.06 (-20 C) |
| drift at 125 C (%) | -2.10 | corner | +1.79 |
| ramps (N, end, rate) | N = 16 to -40 C, 15.5 C/ms, and to 125 C, 31.4 C/ms | N = 20 to -40 C, 20.2 C/ms | N = 20 to 125 C, 16.1 C/ms |
| code over the ramps | 664 to 727, and 662 to 708 | 669 to 800 | 619 to 658 |
| rail_margin_lsb (row temperature_tracking, at least 1) | 296 | 223 | 365 |
| rail_margin_predicted_lsb, every N | 295.4 | 223.1 | 365.0 |
| losses of lock in the ramps | 0 | 0 | 0 |
| wakes (N, temperature, relock) | N = 16 and 20, 7 and 47 C, 0.47 to 1.65 us | N = 20, 105 C, 1.55 us | N = 20, -20 C, 2.17 us |
| relock_us (row relock, at most 5) | 1.65 | 1.55 | 2.17 |

Both rows are met at every corner. The smallest margin is at ss, where N = 20 locks at code 676 in band 1 and the cold end, 5.8 % slower, takes it to 800. At ff the code moves away from its nearer rail as the die warms, so the margin is that of the lock itself. At tt both ends slow the held point down, so N = 16 climbs from code 664 either way. Every ramp followed the drift in lock, and every ramped margin lies within 1 LSB of its prediction. At ss and ff the worst ratio for the ramp and the largest code step on a wake are both N = 20, so one wake was run. At tt the cold start of N = 20 fails one check of the testbench before lock (a fb period of 40 ring cycles at 12.57 us), and the bench counts it apart from the wake, which passed.

## Cost

The held-code runs and the temperature part add to the model bench's wall time as below (two workers each).

| corner | held-code runs (s) | ramps and wakes (s) | bench wall (min) |
|---|---|---|---|
| tt | 133 | 204 | 13.9 |
| ss | 113 | 361 | 16.3 |
| ff | 119 | 360 | 25.9 |

This is 5.6 to 8.0 minutes a corner, over the aim of about 3. A ramp costs its code travel at 3/4 of the finest gear's slew, at least 2730 reference cycles an LSB, and the testbench runs about 1100 reference cycles a second with the logic and its checks. The ramp at ss (124 LSB, 408 000 cycles) took 361 s, and the one at ff (513 000 cycles) 360 s, because the ff table is steep only near the corner and one rate serves the whole ramp. At ss and ff the second worker sits idle once the single wake is done.

## What is left out

- The transistor-level standby. scofab_pll feeds the bias enable from the ring's en pin, so the ring cannot yet stop with the bias up, and the testbench ties the bias model's enable high.
- The drift of the pump, the filter and the transconductor with temperature. Only the ring's frequency at a held code moves, so the loop's gain stays that of the corner.
- Bands and codes other than the held point, which take its drift as a ratio.
- Ratios other than the worst towards each end, which are predicted from the fit and not ramped.
