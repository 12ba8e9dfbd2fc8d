# Cost of the detector and sampler benches

## Detector and pump bench

The pfdcp bench measures the net charge of 21 phase errors, one reference cycle each, with ref from the reference buffer and fb from the counter as in the loop. A short calibration run places the edges, and the sweep follows. The bench now runs the sweep as follows:

- The sweep is cut into two transients that run side by side, where their estimated time points are about equal (scofab.pfdcp.split_sweep). The first holds the warm-up at -1 ns and the errors up to -20 ps, the second 50 ps to -1 ns. Each starts with a warm-up cycle at the error that came before its first one in the long run, so every measured cycle follows the same cycle as before. A bench process therefore runs at most two ngspice processes at once.
- The counter's first fb edge comes a period before the first reference edge and holds DN that long. In the long run this left vprop 0.24 V below vcm at the start of the first measured cycle, and it decays by about 3.5 times a cycle (Rp C2 is 16 ns). The first transient keeps that start, so its cycles are unchanged. The second gets a reference edge on that fb edge, because otherwise its first measured cycles would start from a state that the long run never had at those errors. Without that edge its 50 ps point gave 0.96 fC more than in the long run.
- The stopped ring is replaced by its input stage. vprop drives only the follower transconductor, so the bench copies that stage and the DAC current input that it feeds (ten devices) from the oscillator's netlist with scofab.pfdcp.cell_part, which refuses any node that a device left out also loads. The ring, band bank and restorer (141 devices) carried no signal and took about a quarter of every time point. A run of the old deck by hand with only this change gave the same 22,872 time points and the same charge in every cycle to 0.001 fC.
- The detector and pump's own configuration runs the whole sweep as one transient (`--fixtures --runs 1`), for the reason given below.
- Before the sweep, an aim run of its first ten cycles (the warm-up up to the -10 ps error) finds where the two 10 ps errors land, and the sweep places them by that, so that they are met within 0.1 ps at the detector's pins. An error still outside its tolerance after the sweep is run again in a short run after the cycle before it, at most three times. The aim run holds about 43 % of the sweep's estimated time points, and a repair run about 15 %.

The step near the edges is unchanged (note on the detector bench's time step).

### Results

Schematic, models configuration, `signoff sim -j 1 signoff/scofab.toml pfdcp --corner C`. Before is commit 8d5b44f, after is commit 3c8dd59.

| figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| sign_charge_min_fc | 16.042 | 16.042 | 13.807 | 16.214 |
| growth_min_fc | 1.3556 | 1.3556 | 1.3664 | 1.4899 |
| overlap_ps | 0 | 0 | 0 | 0 |
| q_up_min_fc | 21.259 | 21.259 | 22.181 | 19.481 |
| icp_ua | 130.73 | 130.74 | 116.18 | 146.25 |
| te_step_ps | -3.2508 | -3.2508 | -6.6293 | 0.9163 |
| tr_ps | 132.67 | 132.65 | 144.87 | 112.04 |
| tr_wide_ps | 141.05 | 140.98 | 173.56 | 112.70 |

At tt every cycle of the first transient gave the same charge as before to 0.001 fC. In the cycles of the second, fb reaches the detector 0.18 to 0.25 ps later against ref than in the long run, because the counter's clock period is written with six digits in the deck, which leaves fb 20 fs short of 20 ns a cycle and moves the errors by 0.4 ps over the long run. Their charges are 0.014 to 0.037 fC larger, as that shift gives. This moved icp_ua, tr_ps and tr_wide_ps in the table.

Extracted block, detector and pump configuration, `signoff sim -j 1 signoff/scofab_pfdcp.toml pfdcp --corner C` after `make all`, at the same commits:

| figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| sign_charge_min_fc | 36.586 | 36.586 | 35.459 | 22.959 |
| growth_min_fc | 1.8922 | 1.8922 | 2.8212 | 0.8999 |
| overlap_ps | 0 | 0 | 0 | 0 |
| te_step_ps | 4.3148 | 4.3148 | 2.7055 | 8.134 |
| tr_wide_ps | 280.41 | 280.41 | 359.77 | 226.71 |

### Cost

CPU time of the whole `signoff sim` (user and system, /usr/bin/time) and its wall time, on the 8-core machine while other simulations ran, so single figures carry about 10% of scatter from the load:

| run | CPU before (s) | CPU after (s) | wall before (s) | wall after (s) |
|---|---|---|---|---|
| pfdcp, models, tt | 152.4 | 110.8 | 153.8 | 63.6 |
| pfdcp, models, ss | | 120.6 | | 65.8 |
| pfdcp, models, ff | | 138.0 | | 91.0 |
| pfdcp, extracted, tt | 233.4 | 189.9 | 234.5 | 189.4 |
| pfdcp, extracted, ss | | 171.2 | | 171.5 |
| pfdcp, extracted, ff | 282.1 | 204.6 | 281.6 | 204.3 |

The models bench now takes about 73% of its CPU time and 41% of its wall time at tt. The extracted bench gains only the ring's share, 19% at tt and 27% at ff (282.1 s of CPU before at ff, with the same figures as after).

The planted fault cp-up-switch-phase reruns the models bench at every corner, one corner after another. Applied to a copy at 3c8dd59, detector_sign read -2510.9, -2118.8 and -2875.6 fC at tt, ss and ff and was missed at each, in 70.0, 62.3 and 73.4 s of wall time and 124.9, 114.2 and 136.3 s of CPU.

### What was tried and not kept

We tried coarser steps near the edges first. Each saved some time, but each moved the figures. These are development runs of the bench at 8d5b44f at tt (schematic), the first with `SCOFAB_PFDCP_FINE_STEP_PS=10` and the others with one group of windows changed by hand:

| change | sign_charge_min_fc | growth_min_fc | te_step_ps | tr_wide_ps | CPU (s) |
|---|---|---|---|---|---|
| none | 16.042 | 1.3556 | -3.251 | 141.05 | 152 |
| every held step doubled | 15.906 | 1.3238 | -3.910 | 141.19 | 117 |
| launch windows at four times FINE_STEP | 15.920 | 1.3602 | -3.703 | 141.00 | 137 |
| pump edge windows at four times FINE_STEP | 16.020 | 1.3392 | -3.260 | 141.25 | 141 |
| coarse step 200 ps | 16.681 | 1.4552 | -3.699 | 140.98 | 149 |

We also ran the extracted block at tt with only the errors of 10 ps to 1 ns, which its rows and tr_wide_ps need, once split over two transients and once in one, each cycle after the same cycle as in the long run. Single points moved by up to 2 fC, although their errors moved by only 0.1 to 0.2 ps. detector_sign fell from 36.59 to 35.87 fC and detector_monotonic from 1.89 to 1.44 fC in both, and tr_wide_ps rose from 280.4 to 284.8 ps (two transients) or 289.1 ps (one). On the schematic the split moved no point by more than 0.04 fC, so the extracted block is far more sensitive to where its points fall. detector_monotonic is only 0.90 fC at ff on the extracted block, so that configuration keeps the one long run of the whole sweep.

Writing the counter's clock period to 12 digits removes the 20 fs drift. It also moves every error by 0.07 to 0.41 ps, which moved sign_charge_min_fc from 16.042 to 15.944 fC, te_step_ps from -3.251 to -3.310 and the -5 ps point by 1.9 fC at tt (a development run with the split and the ring's input stage, schematic), so we left it for a change of its own.

## Sampler bench

The sampler bench finds the sampler's decision point and the detector's step by bisection, with 19 short runs, and takes the pulse width and the latch's settling time from four more (note on the bang-bang sampler). It now runs as follows:

- All runs of a sample are made in one ngspice session in pipe mode (scofab.spice.Session), which sets the sources with alter before each run. Reading the models took about a quarter of each run. The mismatch is drawn once when the circuit is read, so every run of a sample still sees the same draw.
- The decision runs hold the step with marks every 2.5 ps instead of every picosecond. ngspice starts again at a tenth of the spacing after every corner and at most doubles the step, so the step stays at 1 ps or less. This takes 45% of the time points from each of these runs.
- The four runs that read pulse widths and the settling time keep their marks every picosecond. With marks every 2.5 ps pulse_tr_ps rose from 145.52 to 148.09 ps at tt.

A coarse step of 50 ps in the decision runs moved te0_ps from 37.30 to 38.31 ps at tt, so it stays at 20 ps.

Schematic, `signoff sim -j 1 signoff/scofab.toml sampler --corner C --samples 0`, and `--corner tt --samples 10` for the mismatch rows, where the ten samples are given as their range. Before is commit 8d5b44f, after is commit 3c8dd59:

| figure | tt before | tt after | ss before | ss after | ff before | ff after | 10 samples before | 10 samples after |
|---|---|---|---|---|---|---|---|---|
| spe_ps | 37.37 | 37.366 | 45.075 | 45.071 | 34.37 | 34.373 | 36.085 to 40.345 | 36.088 to 40.346 |
| te0_ps | 37.305 | 37.302 | 44.94 | 44.937 | 34.15 | 34.151 | 35.53 to 40.485 | 35.53 to 40.483 |
| te_step_ps | 0.065 | 0.064 | 0.135 | 0.134 | 0.22 | 0.2215 | -1.015 to 0.94 | -1.015 to 0.939 |
| pulse_tr_ps | 145.52 | 145.52 | 176.49 | 176.49 | 115.82 | 115.82 | 143.51 to 149.79 | 143.51 to 149.79 |
| resolve_ps | 450.3 | 450.3 | 600.71 | 600.71 | 315.89 | 315.88 | 439.4 to 506.14 | 439.4 to 506.15 |

Every sample's spe_ps and te0_ps agreed with its value before to 0.012 ps, against a bisection bracket of 0.2 ps. te0_window, te0_mismatch and spe_mismatch are met as before.

| run | CPU before (s) | CPU after (s) |
|---|---|---|
| sampler, tt | 48.0 | 25.0 |
| sampler, ss | 47.7 | 27.7 |
| sampler, ff | 48.0 | 30.3 |
| sampler, ten samples and the nominal run at tt | 501.8 | 285.0 |

The sampler bench now takes 52 to 63% of its CPU time.
