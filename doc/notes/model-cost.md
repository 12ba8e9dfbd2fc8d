# Cost of the model bench

The model bench makes its fits on transistors in ngspice and then runs two testbenches around the real-number models. The model loop harness (`models/scofab_loop_model_tb.sv`, around scofab_integ, scofab_search and scofab_trim) counts the slope and sweeps the bandwidth of every case. The closed-loop testbench of the logic (around the whole of scofab_ctrl) makes the nine cold starts, the temperature ramps and the wakes. The harness runs in Verilator 5.046, and the logic's testbench stays in Icarus Verilog 13.

## Stages

The bench runs three stages on two workers:

- The six fit runs, longest first, so that both workers end together at every corner.
- The Verilator build of the harness, the held-code drift runs in ngspice and the cold starts in Icarus, side by side.
- The ramps first, since they are by far the longest runs, then the wakes and the bandwidth cases beside them.

The jitter budget starts after the fits in a process of its own with two more workers, and runs beside the second and third stages (see the jitter budget note). The bench reads the budget's CPU time from that process, so the stages' own figures leave it out.

The harness is built once a corner with the fit's defines (`model.verilate`, and `make models` for the test fit), and every slope count and sweep of the corner runs that program with plusargs. The build takes about 10 s of one core. The C++ is compiled on one job and without -march=native.

Every harness, build and testbench run records its CPU time from the kernel's record of the child, and the bench writes the cost of each part to model_costs.json in its run folder. The held-code drift is charged the CPU time of its stage less that of the build and the cold starts.

## Cost

All runs are `signoff sim signoff/scofab.toml model --corner C --out build/model-C-...` on the 8-core machine while other benches ran beside it (load 7 to 13). "Before" is commit 8d5b44f at tt, with the harness in Icarus, where the stages ran one after another. "After" is commit 4a66dd7. Both give the same figures to every digit printed.

Wall time by stage (s):

| stage | before, tt | after, tt | after, ss | after, ff |
|---|---|---|---|---|
| fits | 72.5 | 43.6 | 40.4 | 82.8 |
| cold starts | 4.8 | 28.8 with build and drift | 15.5 with build and drift | 23.3 with build and drift |
| held-code drift | 27.9 | | | |
| bandwidth sweep | 190.1 | 81.8 with ramps and wakes | 112.0 with ramps and wakes | 109.2 with ramps and wakes |
| ramps and wakes | 70.5 | | | |
| whole bench | 367.6 | 154.2 | 168.0 | 215.3 |

CPU time by part after the change (s):

| part | tt | ss | ff |
|---|---|---|---|
| fits (ngspice) | 84.7 | 80.6 | 159.2 |
| held-code drift (ngspice, five runs at tt, three at ss and ff) | 38.3 | 17.0 | 23.6 |
| Verilator build | 10.9 | 9.9 | 11.3 |
| cold starts (Icarus, nine) | 5.0 | 3.7 | 4.4 |
| bandwidth cases (Verilator, 15, 14 and 18 cases) | 22.4 | 20.9 | 18.8 |
| ramps (Icarus, two at tt, one at ss and ff) | 128.3 | 111.9 | 102.4 |
| wakes (Icarus, four at tt, one at ss and ff) | 6.8 | 1.2 | 1.1 |
| whole bench, with its own Python | 301.7 | 249.9 | 324.8 |

The whole bench at tt took 512 s of CPU time before the change (`time` of the signoff command), so it went from 8.5 to 5.0 core-minutes and from 6.1 to 2.6 minutes of wall time. The three corners now take 14.6 core-minutes and 9.0 minutes of wall time one after another.

The bandwidth cases fell by a factor of about ten. For the 16 cases of the test fit at tt (tests/cases/model/fit_tt.json), run one by one through `model.bandwidth_case`, each case took 9.7 to 18.2 s of one core in Icarus with the models of 8d5b44f and 0.9 to 1.9 s in Verilator with those of 913c000. Every slope count, trim code, -3 dB point, peaking and count of third records came out the same to the digits printed.

A ramp at the tracking rate is now the largest part of the bench and sets its wall time at ss and ff, where the one ramp crosses the whole range (376 288 cycles at ss, 304 989 at ff). The fits set the rest, and ring_a alone takes 63 s at ff.

## The jitter budget in the bench

All runs are `signoff sim signoff/scofab.toml model --corner C --out build/model-C`, timed with `/usr/bin/time`, on the 8-core machine shared with other helpers' simulations (load 2 to 7). "Before" is main at 5e26818 without the budget, on two workers. "After" has the budget beside the rest (tt at 125afec, ss at cadeddc, ff at 0fd6d0e), and each run was pinned to three cores with `taskset -c 0-2`, so its four processes shared three cores. Every figure of the bench other than the budget's came out the same to every digit printed.

| stage (wall, s) | before, tt | after, tt | before, ss | after, ss | before, ff | after, ff |
|---|---|---|---|---|---|---|
| fits | 79.7 | 148.7 | 86.5 | 107.7 | 162.3 | 246.3 |
| builds, cold starts and held-code drift | 48.0 | 80.1 | 35.6 | 45.5 | 33.1 | 51.0 |
| ramps, wakes and bandwidth cases | 157.2 | 158.2 | 204.5 | 277.4 | 176.8 | 212.0 |
| jitter budget, from the end of the fits | | 264.0 | | 284.3 | | 324.2 |
| whole bench | 284.9 | 412.7 | 326.7 | 430.7 | 372.3 | 570.6 |

| CPU time (s) | before, tt | after, tt | before, ss | after, ss | before, ff | after, ff |
|---|---|---|---|---|---|---|
| fits | 152.0 | 290.6 | 171.8 | 205.5 | 299.2 | 445.3 |
| jitter budget | | 298.6 | | 346.1 | | 415.8 |
| whole bench (`/usr/bin/time`, user and system) | 558 | 1018 | 497 | 965 | 596 | 1207 |

The budget adds 5 to 7 core-minutes a corner, and it ended 26, 0 and 61 s after the rest of the bench at tt, ss and ff. The whole bench grew from 4.8, 5.4 and 6.2 minutes of wall time to 6.9, 7.2 and 9.5 minutes, and from 27 to 53 core-minutes over the three corners. Part of that growth is the shared machine and not the budget: the fits run before the budget starts, and they took 21 to 84 s more wall time and up to twice the CPU time of the runs before. At ss the ramps took 73 s longer while they shared the three cores with the budget.

The bench's time-out stays at 40 minutes, four times the longest run here.

The planted fault reruns this bench at every corner, so it now runs the budget three times more. Its four processes take about 16 to 20 core-minutes a corner, where signoff gives the fault one core.

## Equal records in both simulators

The slope count, the trim, the equilibrium start and every fb edge of a sweep agree between Icarus and Verilator to within 2 fs, the rounding of the 1 fs time step. tests/test_model.py builds both and compares a slope count and a short sweep edge for edge. Three differences of Verilator had to be removed first:

- Verilator 5.046 reads the right-hand side of a delayed nonblocking assignment (`x <= #d y`) when it lands, not when it is made (Verilator issue 6731). The divider's alarm then carried the newest number, so a stale alarm raised fb early and the next one was lost, and the sampler's decision could read a reference edge that came after fb. Both models now pass the value to a task that waits and assigns, which Icarus runs the same way. A fork inside `always @(...)` made Verilator's active region loop, so those blocks wait on their event inside `always begin`.
- A block `always @(updates)` that only copies values and `$realtime` is taken by Verilator for combinational logic, and it left the harness's ring time at 0. It is written as a process.
- Verilator has no unknown values and starts the integral path's registers at 0, where Icarus starts them unknown and the DAC model gives no current. The ring then ran from time 0 in Verilator, the divider started from another phase, and some slope counts moved by one. The harness now holds the DAC's reference current off until the logic's first falling clock edge, which is when Icarus's registers become known.

The Icarus logs of the harness and of the logic's testbench (cold start, standby, wake, relock and quiet cases) are the same before and after these edits.

## The logic's testbench

The closed-loop testbench of the logic has the same start from unknown registers, and in Verilator its cold starts take another course from the first window (N = 12 locked at code 428 after 3239 cycles against code 429 after 2096 in Icarus, test fit at tt). It therefore stays in Icarus, where the logic bench runs it as well. Moving it to Verilator would save most of the 110 to 140 s of CPU time that its runs take a corner, but the testbench would first have to hold the DAC off until reset, as the harness does.

## Planted fault

The planted fault (tests/faults/cp-rp-width.patch) reruns this bench at every corner, and signoff gives it one core, so its corners run one after another at the end of CI. On a copy of commit 4a66dd7 with the patch applied, `signoff sim signoff/scofab.toml model --corner C` gave bw_max_mhz 5.60, 5.09 and 6.01 MHz at tt, ss and ff, so bandwidth_high is missed at every corner, as in the runs before this change. The three corners took 162, 190 and 224 s of wall time and 316, 272 and 367 s of CPU time, 9.6 minutes and 15.9 core-minutes in all, against about 36 minutes and 53 core-minutes before.
