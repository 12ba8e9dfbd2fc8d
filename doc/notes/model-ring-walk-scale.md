# The ring's phase walk in the closed-loop testbench

## What failed

With the wake pairing mended (note on the first fb edge after a wake), the model bench still missed relock at ss: the wakes at N = 14, 15, 17 and 18 took 34.44 µs up to the whole 50 µs watch (CI run at 818dccd). In development runs of the same wakes (Icarus, the fits of that run), over the last 2000 watched edges of each wake the phase error had an rms of 15.9 to 20.0 ps at ss, 13.6 to 16.5 ps at tt and 12.8 to 14.8 ps at ff, and reached 110.3 ps. The same wakes without the testbench's noise held 1.5 to 3.6 ps rms, and 17.1 ps in the one wake that fell into the limit cycle across the detector's step.

## Cause

The testbench walks the ring's phase with a seeded white error of the ring's current, drawn once a reference cycle and meant to move the phase by 3 ps rms a cycle (note on the lock rule margin). It scaled idac by that error. The ring model subtracts the offset sinks' shunt from idac, so the error of the current that reaches the ring was idac / (idac − shunt) times the one meant. With the fits of the CI run at 818dccd that is 2.5 to 3.6 times at tt, 2.8 to 4.4 times at ss and 2.3 to 3.1 times at ff over the middle half of the codes. The logic bench runs the plan's figures, which have no shunt, so its walk was right and its quiet-lock figures stand.

A walk of about 11 ps a cycle at ss and low codes spread the locked error far enough to cross zero error every few tens of cycles. Each crossing gave a DN pulse and the kick across the detector's step (design review, finding 23), so edges reached past 100 ps.

## Fix

The error now scales the current that reaches the ring, past the shunt, so the walk is 3 ps a cycle at every code and corner. A test builds the testbench with a fit that has a shunt and with the plan's figures, and asks for the same phase error rms in a quiet lock at N = 20. With the tt fit of release two it gives 5.60 ps, against 5.62 ps with the plan's figures and 9.28 ps with the former scaling.

## Results

Icarus, the drift_wake case at every N and corner of the model bench, with the fits of the CI run at 818dccd (development runs of the testbench, the last 2000 of 2500 watched edges):

| walk | relock | phase error rms | largest error | wakes with edges ahead of ref |
|---|---|---|---|---|
| former, 2.3 to 4.4 times 3 ps | 1.46 µs to 43.68 µs | 12.8 to 20.0 ps | 110.3 ps | 35 of 36 |
| 3 ps a cycle | 1.46 to 1.92 µs | 5.7 to 13.4 ps | 63.7 ps | 3 of 36 |
| no noise | 1.44 to 1.76 µs | 1.5 to 17.1 ps | 61.7 ps | 1 of 36 |

With the walk as meant, every wake relocks. Three wakes still fall into the limit cycle (ss N = 18 and 19, tt N = 16 to 47 °C), with 11 to 36 edges ahead of the reference, up to 63.7 ps. The limit cycle is therefore still there (pending, lock-limit-cycle), but its errors stay well inside 100 ps. The model bench gives relock 1.56, 1.74 and 1.92 µs at tt, ss and ff with every other row met as before (`signoff sim signoff/scofab.toml model --corner C` on the fixed testbench, and the same in the CI run on a clean clone at 6fdbcff).

The walk stands for the ring's own noise, the share the plan gives it. The testbench does not carry the noise of the current that the ring's mirrors and the DAC and bias put into the ring, which the jitter budget estimates at 49.8 to 62.7 ps and 29.4 to 31.9 ps at the three corners (jitter row, pending). With that noise in the loop the locked error would not stay within 100 ps, so the relock row rests on the jitter row being met.
