# Cost of CI

CI runs `.ci/run`, which installs make, patch and rsync, checks the tools on PATH and runs `make setup check`: the cosim program and the detector's layout are built, pytest runs, and then `signoff run` takes both configurations side by side. The models configuration (signoff/scofab.toml) gets every core (`-j 8` on this machine) and the detector and pump's own configuration (signoff/scofab_pfdcp.toml) half of them (`-j 4`), for its fifteen extracted runs at the corners and crossings.

Two rules of signoff set the shape of the run:

- Runs are queued in the order of the rows, the locked limits file's first. The vco and pfdcp benches at three corners start first, then the sampler's and the DAC's ten mismatch samples, the model and loop benches, the logic and flow benches, and last the project's own rows (start, sampler at the corners, standby).
- The planted faults run after every bench has ended. Each gets signoff's `-j` divided by the number of faults for its three corners, so with `-j 6` and four faults each fault's corners ran one after another.

## Run at 6fdbcff

One `.ci/run` on a clean clone beside the shared folder, with an empty HOME, CI=true and nothing else running on the 8-core machine, took 39.6 minutes of wall time and 281 core-minutes (`/usr/bin/time`: 16,590 s user and 247 s system). It ended in SIGNOFF OPEN for both configurations: the jitter row of the models configuration and detector_monotonic_crossings of the detector and pump's, both pending. The commit changed only the closed-loop testbench's ring walk, so the benches were those of the run at 818dccd below. Per-bench core-minutes were not sampled in this run.

## Run at 818dccd

One `.ci/run` on a clean clone beside the shared folder, with an empty HOME, CI=true and nothing else running on the 8-core machine, took 39.6 minutes of wall time and 281 core-minutes (`/usr/bin/time`: 16,613 s user and 246 s system). It ended in SIGNOFF OPEN for both configurations: the jitter and relock rows of the models configuration and detector_monotonic_crossings of the detector and pump's are open and on the pending list, and every planted fault was caught. pytest took 1.1 minutes. Core-minutes come from sampling /proc every 3 s and summing each process's CPU time under its SIGNOFF_DIR (269 in all), and start and end are minutes from the start of the run.

| bench | runs | core-minutes | start | end |
|---|---|---|---|---|
| pfdcp, extracted block | tt, ss, ff and twelve crossings | 78.1 | 1.9 | 38.5 |
| loop | tt, ss, ff | 43.6 | 12.7 | 30.9 |
| model | tt, ss, ff | 29.8 | 10.7 | 23.4 |
| vco | tt, ss, ff | 22.0 | 1.9 | 10.3 |
| start | tt, ss, ff | 17.0 | 14.8 | 26.0 |
| pfdcp | tt, ss, ff | 14.7 | 1.9 | 8.9 |
| dac | ten samples at tt | 13.7 | 6.9 | 13.5 |
| flow | once | 9.5 | 13.6 | 31.7 |
| sampler | ten samples at tt, then tt, ss, ff | 6.2 | 1.9 | 24.1 |
| standby | tt, ss, ff | 3.2 | 24.0 | 26.5 |
| logic | once | 0.4 | 13.4 | 14.7 |
| fault cp-rp-width (model bench) | tt, ss, ff | 19.1 | 31.7 | 39.4 |
| fault cp-up-switch-phase (pfdcp bench) | tt, ss, ff | 8.5 | 31.7 | 37.4 |
| fault pll-shared-bias-enable (standby bench) | tt, ss, ff | 2.9 | 31.7 | 35.3 |
| fault logic-trim-ratio (logic bench) | once | 0.2 | 31.7 | 32.4 |

The detector and pump's configuration now sets the length. Its fifteen extracted runs, each with an aim run of the sweep's first ten cycles and up to three short repair runs, took 78 core-minutes on four jobs beside the models configuration, and ended 1 minute before the models configuration's faults. Against the run at 789af10 the work grew by these runs (about 55 core-minutes) and the models configuration's aim runs. The run is inside 60 minutes, and ci-budget stays pending for the 150 core-minutes.

## Run at 789af10

One `.ci/run` on a clean clone beside the shared folder, with an empty HOME, CI=true and nothing else running on the 8-core machine, took 33.1 minutes of wall time and 202 core-minutes (`/usr/bin/time`: 11,905 s user and 224 s system). It ended in SIGNOFF OPEN for the models configuration (the jitter, loop_correction and relock rows open, on the pending list) and SIGNOFF PASS for the detector and pump's configuration, with every planted fault caught. pytest took 1.1 minutes. The spec group took 23.1 minutes and the faults 8.0. Per-process CPU was not sampled in this run, so the table gives each bench's start and end only, in minutes from the start of the run (the times of its command files).

| bench | runs | start | end |
|---|---|---|---|
| vco | tt, ss, ff | 1.9 | 7.7 |
| pfdcp | tt, ss, ff | 1.9 | 4.8 |
| pfdcp, extracted block | tt and ss, then ff | 2.0 | 18.6 |
| sampler | ten samples at tt, then tt, ss, ff | 1.9 | 17.8 |
| dac | ten samples at tt | 4.8 | 10.1 |
| model | tt, ss, ff | 7.0 | 16.7 |
| loop | tt, ss, ff | 9.2 | 23.9 |
| logic | once | 9.7 | 10.6 |
| flow | once | 10.1 | 25.1 |
| start | tt, ss, ff | 10.6 | 19.0 |
| standby | tt, ss, ff | 17.4 | 19.7 |
| the four faults | | 25.3 | 33.1 |

The model bench took 6.6 to 9.0 minutes of wall time a corner (its wakes at every N from 12 to 20 took 20 to 42 s of that), and the flow bench again ended last in the spec group. Between this run and the one at 9946518 the benches changed only by the model bench's wakes at every N and the models' wake, which add work, while the user time fell from 24,676 to 11,905 s. The difference therefore lies in the machine between the two runs and not in the project, and the next whole run will show which figure holds. The run is inside 60 minutes, and ci-budget stays pending for the 150 core-minutes.

## Run at 9946518

One `.ci/run` on a clean clone beside the shared folder, with an empty HOME and nothing else running on the 8-core machine, took 66.7 minutes of wall time and 415 core-minutes (`/usr/bin/time`: 24,676 s user and 259 s system). It ended in SIGNOFF OPEN for the models configuration (the jitter and loop_correction rows open, on the pending list) and SIGNOFF PASS for the detector and pump's configuration, with every planted fault caught. pytest took 1.5 minutes, and signoff started 2.3 minutes into the run. The spec group took 49.1 minutes and the faults 15.3. The landing CI at 04098d6 took 4006 s, with 2924 s of spec and 919 s of faults.

Core-minutes come from sampling /proc every 3 s and summing each process's CPU time under its SIGNOFF_DIR (402 in all). Start and end are minutes from the start of the run. With the load at 14 to 18 on 8 cores for most of the spec group, every run took two to four times its CPU time alone: the vco bench took 14.5 to 15.9 core-minutes a corner against 4.1 to 4.4 alone, and the loop bench 24.7 to 32.1 against about 17 at ss alone (note on the cost of the transistor loop). The table's figures are those of the loaded run.

| bench | runs | core-minutes | start | end |
|---|---|---|---|---|
| loop | tt, ss, ff | 85.3 | 18.1 | 45.6 |
| model | tt, ss, ff | 51.9 | 15.7 | 35.1 |
| vco | tt, ss, ff | 46.3 | 2.4 | 17.4 |
| start | tt, ss, ff | 32.2 | 20.6 | 39.7 |
| dac | ten samples at tt | 27.7 | 8.7 | 19.2 |
| pfdcp, extracted block | tt, ss, ff | 25.2 | 2.5 | 34.8 |
| flow | once | 21.9 | 19.2 | 51.3 |
| pfdcp | tt, ss, ff | 17.8 | 2.4 | 8.7 |
| sampler | ten samples at tt, then tt, ss, ff | 10.5 | 2.3 | 36.0 |
| standby | tt, ss, ff | 7.9 | 35.2 | 40.1 |
| logic | once | 0.6 | 18.9 | 20.6 |
| fault cp-rp-width (model bench) | tt and ss, then ff | 50.3 | 51.4 | 66.6 |
| fault cp-up-switch-phase (pfdcp bench) | three corners | 16.9 | 51.4 | 59.3 |
| fault pll-shared-bias-enable (standby bench) | three corners | 6.7 | 51.4 | 57.4 |
| fault logic-trim-ratio (logic bench) | once | 0.5 | 51.4 | 52.7 |

Two paths set the length. The flow bench is queued behind the vco, pfdcp, mismatch, model and loop runs by the order of the locked rows, so it starts 19.2 minutes in and routes on one thread through the busiest part of the run. It took 32.1 minutes there against 10.6 alone, and for its last 5.7 minutes it ran alone. The planted fault on bandwidth_high then reruns the model bench, jitter budget included, on its share of two jobs, so its three corners take two rounds of 7 to 8 minutes. Against the run at d7dd22c the work grew by the jitter budget in the model bench and in its fault (about 18 core-minutes each way at this load), the start bench (32 core-minutes) and the bias filters in every deck that holds the bias. The 60 minutes that the issue on the quiet control current asks for are not met, and ci-budget stays pending with this run's figures.

The start bench now runs its standby run, settled point and two ramps side by side, which cut it from about 10 minutes a corner to 4.2 minutes of wall time at ss with two other benches running beside it (`signoff sim signoff/scofab.toml start --corner ss` at 15a4a4d, 10.0 core-minutes, start_ns 5774), and it is queued first among the project's own rows. The model bench's fits take four workers before its jitter budget starts. Neither shortened the run, because the flow and the fault set its length. The next cuts to try are the flow on more than one thread where the router stays deterministic, the fault on bandwidth_high without the budget's runs, and the DAC decks with device bypass where their operating points converge.

## Run at d7dd22c

The run before the bias filters, the jitter budget and the start bench took 27.8 minutes of wall time and 158 core-minutes on the same machine. Its flow bench started 6.9 minutes into signoff and ended at 19.7, and its faults took 6.0 minutes.

## What changed since the run at 51f2ac0

The run at 51f2ac0 took 98.1 minutes and about 450 core-minutes with the drawn block's configuration, on the machine of that session. Benches of that commit run on this machine took a half to a third of the core-minutes that the CI run at 51f2ac0 recorded (vco about 5 against 14 a corner, model 8.5 against 18.8 at tt, loop 16 against 38 at tt), so those figures do not compare with the table above. The before figures below are from runs of 8d5b44f on this machine, each named in its note.

| bench | before, this machine | after | change | note |
|---|---|---|---|---|
| loop | 16.1, 14.3, 16.8 core-min, 9.1, 7.9, 9.2 min wall | 12.0, 11.5, 15.7 core-min, 6.7, 7.5, 8.8 min wall | ten transistor cycles without a repeated one, transistor runs stop after their last fb edge, device merges | cost of the transistor loop |
| model | 8.5 core-min, 6.1 min wall at tt | 5.0 core-min, 2.6 min wall at tt | bandwidth sweep in Verilator, stages overlapped | cost of the model bench |
| model fault | 53.5 core-min, about 36 min wall (run at 51f2ac0) | 11.9 core-min, 6.0 min wall | cheaper model bench, two cores for each fault | cost of the model bench |
| flow | 43.5 min on one thread | 10.6 min on one thread | leaner logic, clkbuf_4 clock tree | logic through the OpenROAD flow |
| vco | 5.0, 5.3, 5.3 core-min | 4.1, 4.4, 4.4 core-min | one DAC operating point a corner, divider check after band 0 | cost of the vco bench |
| pfdcp | 152 s of CPU at tt | 111 s at tt | sweep in two transients, the ring's input stage only | cost of the detector and sampler benches |
| sampler | 502 s of CPU for ten samples | 285 s | one ngspice session a sample | cost of the detector and sampler benches |
| dac | 9.0 core-min for ten samples | 5.8 core-min | device merges | device merges in the DAC, bias and ring |

The loop deck holds 1026 MOSFET instances after the merges, against 1189 before, and its held run's deck at tt took 1.78 s of CPU for each simulated nanosecond against 2.14 s, side by side on the same machine (note on the device merges).

Every row met before is met in the run at d7dd22c. The figures that moved are tabled in each bench's note; the loop bench's moves come from its ten cycles and the device merges, and the held run's figures at tt lie within 0.05 ps of those of 8d5b44f.

