# Cost of CI

CI runs pytest and then `signoff run -j N signoff/scofab.toml`. N was half the cores (4 on the 8-core machine) for the run below, because a bench runs up to two ngspice processes. Since then N is three quarters of the cores, because much of a bench's time goes to one process or to Icarus, and the model bench grew by its temperature ramps and relock runs (5.6 to 8 minutes a corner) and the loop bench at ss by its 80-cycle settling run. The figures below come from one `.ci/run` on a clean clone with an empty HOME (commit 0d519db), started with no other simulation on the machine. For about 25 minutes of it, one more vco bench run (two ngspice processes) ran beside it to check a fix, so its wall times are somewhat long. Wall time a bench and corner is taken from the run folder's first and last file; CPU time from ngspice's own rusage where the bench prints it.

| bench | corner | wall (min) | ngspice analysis (min) | note |
|---|---|---|---|---|
| vco | tt | 26.6 | 12.3 | settled windows, held-code points, divider check |
| vco | ss | 31.5 | 12.2 | rerun after the window fix, beside CI |
| vco | ff | 31.4 | 15.0 | |
| pfdcp | tt | 7.8 | 7.7 | 5 ps steps around the compared edges |
| pfdcp | ss | 6.2 | 6.1 | |
| pfdcp | ff | 6.5 | 6.4 | |
| sampler | 10 samples at tt | 1.5 to 2.4 each | 0.9 to 1.9 each | |
| dac | 10 samples at tt | 1.6 to 3.1 each | | |
| model | tt | 8.1 | | fits, bandwidth sweep, nine cold starts |
| model | ss | 7.5 | | |
| model | ff | about 15 | | |
| logic | once | 1.0 | | reset test and fourteen closed-loop runs in Icarus |
| loop | tt | 39.7 | 51.9 | settling run made again with 80 cycles |
| loop | ss | 25.4 | 31.0 | `signoff sim` at fcb562e beside the CI run; the CI run's loop stopped at ss in its preset |
| loop | ff | 46.6 | 55.7 | settling run made again with 80 cycles |

The whole run is far above the 150 core-minutes and the 100 minutes on two cores that CI is allowed. The vco bench takes about 30 minutes of wall time a corner, because about 80 % of each time point goes to the DAC's roughly 450 transistors and every window must now settle. The loop bench takes 25 to 47 minutes a corner, because its settling run is made again with 80 cycles where 40 do not hold (tt and ff) and its two transistor runs take ten to fifteen minutes side by side. On this 8-core machine the run fits CI's 120 minutes only with the longest benches started first, which the configuration now does. On a two-core machine it would not fit, and the item stays on the pending list (ci-budget) until the vco and loop benches are made cheaper.

## Run at b71f770

One `.ci/run` on a clean clone with an empty HOME, with no other simulation on the 8-core machine, took 91.6 minutes of wall time and 504 core-minutes (`/usr/bin/time`: 29,996 s user and 244 s system), with `signoff run -j 6`. signoff started the vco and pfdcp benches first and the loop bench after about 30 minutes, and the two planted faults took 7.7 minutes at the end. Wall time a bench and corner, from the run folder's first and last file:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 41.3 | 29.3 | 47.1 |
| vco | 30.4 | 33.1 | 35.0 |
| model | 16.8 | 17.9 | 28.8 |
| pfdcp | 7.8 | 7.8 | 8.5 |
| sampler | 1.9, and 1.5 to 2.2 a mismatch sample | 2.1 | 2.1 |
| dac | 2.2 to 3.4 a mismatch sample | | |
| logic | 1.3 (once) | | |

The loop bench at ss took its 40-cycle settling run only, because that run reached gear 2⁻⁸; at tt and ff it took the 80-cycle form. The model bench grew by its temperature ramps and relock runs. The run stays far above the 150 core-minutes and cannot fit 100 minutes on two cores.

## Run at f181f2f

The vco bench, the model bench's ring runs and the loop bench's preset points now drive the ring with the transistor DAC's currents from its operating points, the divider check runs with KLU, the settling run is one run with pauses, and the transistor runs' fine-step window starts 0.25 ns ahead of the source edge instead of 0.6 ns (notes on the cost of the vco bench and of the transistor loop). The configuration gained the standby bench, the flow bench and the detector and pump's own configuration. One `.ci/run` on a clean clone with an empty HOME, started at 14:57 with no other simulation on the 8-core machine, ran `signoff run -j 6 signoff/scofab.toml`. Wall time a bench and corner, from the first to the last file the bench wrote in its run folder:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 29.5 | 24.1 | 32.4 |
| flow | 40.2 (once) | | |
| model | 11.9 | 13.5 | 16.0, stopped (see below) |
| vco | 9.2 | 9.2 | 9.9 |
| pfdcp | 8.3 | 7.9 | 9.0 |
| standby | 1.9 | 2.0 | 2.5 |
| sampler | 1.7, and 1.6 to 2.2 a mismatch sample | 1.8 | 1.7 |
| dac | 1.9 to 3.4 a mismatch sample | | |
| logic | 0.9 (once) | | |

The loop bench's own ngspice runs and model runs took 48.9, 40.8 and 54.3 minutes of one core at tt, ss and ff (settling run 851, 547 and 746 s, held and step runs 1390, 1252 and 1653 s, ring check 405, 329 and 497 s). The vco bench fell from 30 to 35 minutes of wall time a corner to under 10, and the loop bench from 29 to 47 to 24 to 32. The flow bench alone takes 40 minutes of one core. The model bench at ff stopped on the closed-loop testbench's check of windows off lock, which was corrected afterwards, and the planted standby fault stopped its bench instead of failing its row, so signoff ended in SIGNOFF FAIL and the run did not reach the detector and pump's own configuration. Up to there it took 85.1 minutes of wall time and 381 core-minutes (`/usr/bin/time`: 22,589 s user and 261 s system), pytest and the three planted faults (14.5 minutes) included. With the 33 core-minutes of the detector and pump's configuration a whole run is about 414 core-minutes and 97 minutes on 8 cores, against 504 core-minutes and 92 minutes at b71f770 without the flow, standby and layout configuration. That is still far above 150 core-minutes, and two cores cannot hold it within 100 minutes. The loop bench (144 core-minutes), the flow (40) and the two pfdcp benches (about 60) are now the largest parts.

The detector and pump's own configuration then ran alone from a clean clone at commit 5d7a6e2 (`signoff run -j 6 signoff/scofab_pfdcp.toml`, after `make all` built the layout): SIGNOFF PASS in 11.7 minutes of wall time and 33 minutes of CPU, its pfdcp bench on the extracted block at three corners taking most of it.

## Run at 51f2ac0

One `.ci/run` on a clean clone with an empty HOME, started at 20:34 with no other simulation on the 8-core machine, ran `signoff run -j 6 signoff/scofab.toml` and ended in SIGNOFF FAIL after 98.1 minutes of wall time and 416 core-minutes (`/usr/bin/time`: 24,649 s user and 312 s system). Its model bench stopped at tt (note on the limit cycle after a wake), and signoff then stopped before the detector and pump's own configuration. For the last 45 minutes, while the flow and the planted faults ran, model, standby and logic benches of the next commit ran beside it on the idle cores, so the fault phase's wall time is long. Its core-minutes are not affected.

Core-minutes a bench and corner come from sampling /proc every 2 s and summing each process's CPU time under its SIGNOFF_DIR. The sampler misses processes shorter than 2 s and the last 2 s of each process, and it summed 398 core-minutes against the 416 that `/usr/bin/time` gave for the whole run. Wall minutes come from the first and last file of each run folder.

| bench | tt | ss | ff | core-minutes in all |
|---|---|---|---|---|
| loop | 37.6 (43.1 wall) | 31.4 (39.1) | 44.9 (47.8) | 113.9 |
| flow | 30.2 (31.7 wall, once) | | | 30.2 |
| model | 18.8 (13.3) | 18.4 (15.6) | 24.2 (19.6) | 61.4 |
| vco | 13.7 (8.7) | 14.1 (9.4) | 14.9 (9.6) | 42.7 |
| pfdcp | 7.6 (8.4) | 7.2 (8.0) | 8.1 (8.9) | 22.9 |
| sampler | 1.3, and 12.8 for ten mismatch samples | 1.2 | 1.1 | 16.4 |
| dac | 20.8 for ten mismatch samples (1.6 to 2.9 wall each) | | | 20.8 |
| standby | 2.1 (2.3) | 2.6 (2.7) | 3.3 (3.4) | 8.0 |
| logic | 0.7 (1.0, once) | | | 0.7 |
| planted faults | cp-rp-width 53.5, cp-up-switch-phase 18.1, pll-shared-bias-enable 7.2, logic-trim-ratio 0.5 | | | 79.3 |

The loop bench ran 39 to 48 minutes of wall time a corner, against 24 to 32 at f181f2f, because the machine was loaded to 8 to 10 for its first 40 minutes. The flow started only after about 30 minutes, once six other benches had taken the workers, and it is on the critical path. The model fault (cp-rp-width) reruns the model bench at every corner and costs as much as the bench. The detector and pump's configuration adds about 33 core-minutes (run at 5d7a6e2), so a whole run is about 450 core-minutes, three times the 150 allowed, and it cannot fit 100 minutes on two cores.
