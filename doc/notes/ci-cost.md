# Cost of CI

CI runs `.ci/run`, which installs make, patch and rsync, checks the tools on PATH and runs `make setup check`: the cosim program and the detector's layout are built, pytest runs, and then `signoff run` takes both configurations side by side. The models configuration (signoff/scofab.toml) gets every core (`-j 8` on this machine) and the detector and pump's own configuration (signoff/scofab_pfdcp.toml) a quarter of them (`-j 2`).

Two rules of signoff set the shape of the run:

- Runs are queued in the order of the rows, the locked limits file's first. The vco and pfdcp benches at three corners start first, then the sampler's and the DAC's ten mismatch samples, the model and loop benches, the logic and flow benches, and last the project's own rows (sampler at the corners, standby).
- The planted faults run after every bench has ended. Each gets signoff's `-j` divided by the number of faults for its three corners, so with `-j 6` and four faults each fault's corners ran one after another.

## Run at d7dd22c

One `.ci/run` on a clean clone beside the shared folder, with an empty HOME and nothing else running on the 8-core machine, took 27.8 minutes of wall time and 158 core-minutes (`/usr/bin/time`: 9323 s user and 155 s system). It ended in SIGNOFF OPEN for the models configuration (the jitter row alone is open) and SIGNOFF PASS for the detector and pump's configuration, with every planted fault caught. pytest took 1.2 minutes, and signoff started 2.0 minutes into the run.

Core-minutes come from sampling /proc every 2 s and summing each process's CPU time under its SIGNOFF_DIR (150.4 core-minutes in all, against the 158 that `/usr/bin/time` gives with pytest and the builds). Wall minutes run from the bench's first file in its run folder to its last. Start is minutes after signoff started.

| bench | corner | start | wall (min) | core-minutes |
|---|---|---|---|---|
| loop | tt | 6.4 | 10.1 | 13.9 |
| loop | ss | 6.6 | 9.6 | 12.4 |
| loop | ff | 6.7 | 11.0 | 15.4 |
| flow | once | 6.9 | 12.8 | 10.0 |
| vco | tt, ss, ff | 0.0 | 6.3, 6.3, 6.4 | 6.4, 6.4, 6.7 |
| model | tt, ss, ff | 6.0 to 6.4 | 5.1, 5.9, 6.4 | 5.0, 4.3, 5.6 |
| pfdcp | tt, ss, ff | 0.0 | 3.9, 3.9, 4.3 | 3.7, 3.6, 3.8 |
| pfdcp, extracted block | tt, ss, ff | 0.1, 0.1, 9.4 | 9.8, 9.3, 5.1 | 5.2, 5.1, 4.0 |
| sampler | tt, ss, ff | 7.6 to 9.4 | 0.8 to 1.0 | 0.4 to 0.5 each |
| sampler | ten samples at tt | 0.0 to 3.9 | 0.7 to 1.3 each | 5.5 in all |
| dac | ten samples at tt | 4.3 to 5.7 | 0.8 to 1.3 each | 6.6 in all |
| standby | tt, ss, ff | 10.2 to 11.9 | 1.7, 1.5, 1.4 | 1.0, 1.0, 1.3 |
| logic | once | 6.8 | 0.8 | 0.2 |
| fault cp-rp-width (model bench) | three corners, 2 cores | 19.7 | 6.0 | 11.9 |
| fault cp-up-switch-phase (pfdcp bench) | three corners, 2 cores | 19.7 | 2.3 | 5.5 |
| fault pll-shared-bias-enable (standby bench) | three corners, 2 cores | 19.7 | 2.3 | 2.9 |
| fault logic-trim-ratio (logic bench) | once | 19.7 | 0.4 | 0.2 |
| layout fault (LVS) | once | 14.5 | 0.1 | 0.0 |

By group: the loop bench 41.8 core-minutes, the vco bench 19.5, the model bench 14.9, the planted faults 20.4, the two pfdcp benches 25.4, the flow 10.0, the mismatch samples 12.1, the sampler at the corners 1.4, standby 3.3 and the logic 0.2.

The flow bench is now the longest path. It starts 6.9 minutes into signoff, behind the vco, pfdcp and mismatch runs that the queue puts first, and it ends at 19.7 minutes. The faults then take 6.0 minutes, set by the model bench's three corners on two cores. The loop bench at each corner ends by 17.7 minutes. The run is within 60 minutes on 8 cores, and at 158 core-minutes it is 5% above the aim of 150 (pending, ci-budget). On two cores the same work would take at least 79 minutes.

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

## Budget and cold start

The jitter budget now runs inside the model bench on two workers of its own, beside the bench's ramps, wakes and bandwidth cases. Alone it took 264 to 324 s of wall time and 299 to 416 CPU-seconds a corner (note on the cost of the model bench), and the planted fault on bandwidth_high runs it again at every corner. The cold start from a 100 µs and a 1 µs supply ramp is a bench of its own, start, of about 10 minutes a corner on one thread, mostly the slow ramp. It is kept apart from the standby bench so that the planted fault on standby_restart does not repeat the ramps.

A whole `.ci/run` at 78bbb29 was stopped after 44 minutes, once its model bench at tt had missed relock with the longer ring mirrors. By then the vco, pfdcp, sampler, dac and standby benches had ended, and the loop, flow and start benches and the faults had not. The load stood near 16 on 8 cores, because signoff starts as many benches as its jobs and each model bench runs four processes, so the vco bench took about twice its former wall time. No whole run on this landing's circuits has finished in this note's figures yet.
