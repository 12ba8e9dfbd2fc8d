# Real-number loop model

The loop model is one SystemVerilog file for each analog block under `models/`, closed around the logic's integral path, slope count and trim (`rtl/scofab_integ.sv`, `rtl/scofab_search.sv`, `rtl/scofab_trim.sv`). The model bench runs this loop in Verilator 5.046 and the loop bench's step response runs it in Icarus Verilog 13, from the same sources and with the same records (note on the cost of the model bench). Every model is event driven. Between events the state of each block has a closed form, so no model takes a fixed time step. The parameters of every model come from short ngspice runs of the transistor blocks at the corner being judged, made by the model bench itself in its own run folder and never kept between runs.

## Models

| file | block | inputs | outputs |
|---|---|---|---|
| scofab_bias_model.sv | scofab_bias | en, temperature | vcm, ibt, ibn |
| scofab_pfdcp_model.sv | scofab_pfdcp | ref_clk, fb, trim[4:0], off, ibt, vcm | up, dn, vprop, vprop_aim, vprop_tau |
| scofab_bbpd_model.sv | scofab_bbpd | ref_clk, fb | early, earlyb |
| scofab_dac_model.sv | scofab_dac | therm[30:0], bin[4:0], ibt | idac, code |
| scofab_vco_model.sv | scofab_vco | idac, vprop, vprop_aim, vprop_tau, vcm, band[2:0], en, ibn, temperature | phase, hertz, gain, start, aim, tau, updates |
| scofab_divider_model.sv | scofab_prescaler and scofab_counter | the ring's phase state, p[3:0], s, rst | fb |
| scofab_phase_pkg.sv | | | the ring's phase in closed form, shared by the ring and the divider |
| scofab_loop_model_tb.sv | testbench | plusargs and fit.svh | printed records |

The reference input is named `ref_clk`, because `ref` is a keyword of SystemVerilog. Logic levels are `logic` and analog quantities are `real` (volts, amperes, hertz). Time inside the models is in nanoseconds with a 1 fs step.

### Bias

vcm, the temperature-compensated current ibt and the constant-gm current ibn are constants of the fit, scaled by `1 + TC (T - T_FIT)`. All three fall to zero with en low. The other models take their currents as a ratio to the bias current they were fitted at, so a bias that moves moves them together.

### Detector and pump

The first rising edge of ref_clk or fb raises its own output, and the second edge ends that pulse tr later. The pulse is therefore |te| + tr on the leading side, and the lagging side never rises. The pump sources or sinks

    Icp = (I0 + trim Istep) ibt / IBT

while its output is high and off is low. vprop sits on Rp parallel C2 to vcm, so between events

    vprop(t) = aim + (vprop(t0) - aim) exp(-(t - t0) / (Rp C2)),  aim = vcm + i Rp

and the model passes the value at the last event, the aim and the time constant to the ring. The model and the testbench both fail the run if UP and DN are high together.

### Sampler

fb samples ref_clk delayed by te0 plus an offset (a transport delay), so early = 1 when fb rises before ref + te0. The decision reaches the output 0.1 ns after the fb edge and is held until the next one.

### DAC

The code is 32 times the number of thermometer lines high plus the binary bits. The current is interpolated linearly through the fitted points at codes 0, 512 and 1023, scaled by ibt. A line pattern that is not a thermometer code, or a code outside 0 to 1023, is an error.

### Ring

    f = K (I / Iref)^a / (1 + c band) (1 + g (vprop - vcm)) (1 + TC (T - T_FIT))
    I = idac - shunt (ibn / IBN),  g = a gm (ibn / IBN) / I

The shunt is the part of the DAC current that does not reach the ring's mirror (the ring takes three constant-gm units off it). The transconductor adds gm (vprop - vcm) to I, taken to first order, so Kvp/f = g follows from the same law in every band. With f linear in vprop and vprop exponential between events, the phase advanced in a span s from the last event is

    phase = f0 [s + g (aim s + (start - aim) tau (1 - exp(-s / tau)))]

with start and aim taken from vcm. The ring updates its phase at every input event. en low, a zero current or an unknown band stops it. The stopped ring holds its phase, and after en rises it stays stopped for the fitted restart time and then starts from the next whole cycle, which is its first edge. Its output is this phase state and not gigahertz edges, because edges cost Icarus about 40 events a reference cycle and made the sweep ten times slower.

### Divider

N = 2P + S. scofab_counter's reset leaves its count at 1, so after rst falls the first whole ring cycle raises fb, RETIME later, and every N-th cycle after it. fb rises RETIME after the ring's phase has reached each of these cycles, and the divider finds that time from the closed form above by Newton's method, again at every ring event. fb falls two ring cycles later, since only its rising edge is compared. The testbench reads the ring's phase at every fb edge and fails the run when a period in lock does not hold N ring cycles.

## Fits at the corner

| quantity | run | model parameter |
|---|---|---|
| vcm, ibt, ibn | operating point of scofab_bias with a copy of its vbt device and a vbn unit as probes | VCM, IBT, IBN |
| DAC current | same operating point, scofab_dac at codes 0, 256, 512 and 1023 into 0.75 V | I0, I512, I1023 (256 held out) |
| pump current | same operating point, scofab_cp with UP on at trims 0, 16 and 31 and DN on at 16, vprop held at vcm | ICP_ZERO, ICP_STEP (16 held out) |
| Rp, C2 | AC impedance of scofab_cp, off, between vprop and vcm, with the stopped ring's input on vprop, at 1 kHz and 3 MHz | RP, C2 (10 and 30 MHz held out) |
| tr | transient of scofab_pfd and scofab_cp behind two scofab_refbuf, errors of +-10 ps, 500 ps and 1 ns, charge from the switch currents | TR |
| ring | transients of scofab_bias, scofab_dac, scofab_vco, scofab_outbuf and the prescaler load, one run a band, windows of 14 cycles 13 ns after each step | HZ, IREF, EXPONENT, BAND_STEP, GM |
| wake | transient of the whole scofab_pll from the operating point with en low, rst and off high, at the cold starts' locks at N = 12, 16 and 20, with en, rst and off moved as scofab_seq moves them (scofab/wake.py) | the restart, the first fb edge after en less RETIME, and the ring's loss when the pump returns, for the wake runs |

The ring is fitted on bands 1 and 6 at codes 256 and 768, with vprop at vcm - 0.1 V and vcm + 0.1 V at band 1, code 512, and at vcm + 0.1 V at band 6, code 256. K, a and c come from a least-squares fit in log frequency. The two vprop steps give Kvp/f at two DAC currents, and since 1 / g is linear in I they set gm and the shunt. The two fits take turns until the shunt holds still. Band 1 and band 3 at code 512 are held out, and so is band 3 at code 512 with vprop at vcm + 0.1 V, which checks the Kvp law. Each window must hold its frequency within 0.3% between its halves, as the vco bench requires, and the 0.1 V step keeps a wander of 0.1% to about 2% of Kvp.

A first version had no shunt, so its Kvp/f fell as 1 / idac. It missed the held-out Kvp at band 6, code 256 by -4.4% at tt and -11% at ss, where the bandwidth then stood at 2.92 MHz against the 3 MHz limit, so the shunt was added.

The wake run starts where a long standby leaves the stopped ring's floating nodes and the bias lines. The restart carries the counter's delay beyond RETIME, so that the model's first fb edge after a wake lands where the transistors' does. The loss is the ring's extra time, over the periods that end within a reference period after off falls, against its period just before. The model's ring holds its phase for that time when the pump returns. A model wake at N takes the figures of the nearest of the three ratios. Cold starts and ramps run without a loss and with the ring starting at once. Figures are in the note on the first count window after a wake.

te0 is the plan's 35 ps and the counter's retiming delay a nominal 200 ps. Neither is fitted, since the sampler bench's bisection is too long for this bench, and a constant retiming delay moves the phase only.

## Trim and Ktrim

The harness holds the logic's own scofab_search and scofab_trim beside the integral path. With the band set by the harness, the pump off and vprop at vcm, scofab_search counts fb edges over 8 windows of 64 cycles at code 256 and again at code 768, and the integral path follows its code as the sequencer would make it. scofab_trim then sets round(Ktrim / slope) pump units, of which 16 are fixed, so the trim code is the rest, clamped to 0 to 31. The harness prints both sums, the trim and the code at which the counts put the target.

Ktrim is held once, in scofab_trim_pkg at the top of rtl/scofab_trim.sv. scofab_ctrl and scofab_trim take it as their default, and the model bench reads it from that file (model.KTRIM), so the bench, the closed-loop logic bench and the design share one value. For every case at tt we take the slope count that the fitted ring gives and the Icp that puts

    wc = Kvp Icp Rp / N

at 2 pi 1.6 MHz, with Kvp at the code where the fitted ring runs at 50 N MHz. Ktrim is the median over the cases of the slope times the ideal pump units, 16 + (Icp - I0) / Istep. With the release-two ring fitted at tt it came to 4672 (cases from 4541 to 4776), so Ktrim = 4672. With the follower transconductor the tt run gives 4670.8. Ktrim stays 4672, because 4671 would change the trim only at a slope count of exactly 128, which no case counts at any corner. The bench prints the value that its own corner would give as ktrim_fit.

I0 is 16.0 trim steps at every corner, so Icp follows 1/slope in full. The slope is 118 to 182 counts, and one count moves Icp by less than 1%.

## The bandwidth sweep

For every N from 12 to 20 and every band whose middle half, by the fitted ring, reaches 50 N MHz, a first run counts the slope and sets the trim. A second run starts the loop, for the trim code and each neighbour in turn, at that trim's equilibrium: the code and fraction at which the ring, with vprop at vcm plus the mean offset Icp (te0 + tr) Rp / Tref of one UP pulse a cycle, runs at 50 N MHz, with the gear at 2^-11. It holds that lock for 400 cycles (300 after a trim change). It then modulates the reference phase by a 15 ps sine at ten frequencies from 0.2 to 2 times the -3 dB point that the sampled-data equations predict, each in two records of at least 1000 and 1300 reference cycles, each after 150 cycles of settling.

The transfer of a record is the ratio of the fb tone to the reference tone in one DFT bin over whole periods. When the gains of a frequency's two records agree within 0.3 dB, the point is their mean. Otherwise a further run records that frequency once more, for at least 1700 cycles at every trim, and the point is the median of the three. The records of a frequency follow one another, so their sigma-delta histories differ, and a tone of the integral path that falls on one record's bin cannot set the point, while a peak of the loop reads in all of them. The -3 dB point comes from a quadratic in log frequency through the points within a factor 1.6 of the first crossing, leaving out the one point that lies more than 0.4 dB off a fit of the others, and bw_uncertainty_pct is the largest uncertainty of those fits. The peaking is the largest gain of these points. Every record must keep the phase error above zero, on the UP side of the detector, or the bench stops.

15 ps leaves the error above zero (te0 is 35 ps), and it was raised from 10 ps because sigma-delta tones of the integral path fell on single modulation frequencies and moved the -3 dB point of some cases by 3 to 8%. The harness first let the RTL acquire from the interpolated code instead, and some cases then limit-cycled across the detector's step, as "Limit cycle across the detector's step in the model loop" describes.

## Results

All figures are from the model loop, fitted at each corner to the schematic blocks with the release-two ring and the follower transconductor (no extracted layout), by `signoff sim signoff/scofab.toml model --corner C --out build/model-C-after2` at commit 4a66dd7, with the bandwidth sweep in Verilator. The same command gave the same figures at 913c000 at every corner and, with the sweep in Icarus, at 8d5b44f at tt. The -3 dB point and the peaking are the extremes over every case, the trim code and both neighbours.

| figure | tt | ss | ff |
|---|---|---|---|
| cases (N, band) | 15 | 14 | 18 |
| bw_min_mhz (row bandwidth_low, at least 1.5) | 1.700 | 1.662 | 1.709 |
| bw_max_mhz (row bandwidth_high, at most 3) | 2.553 | 2.653 | 2.365 |
| peaking_db (row peaking, at most 1.5) | 0.18 | 0.23 | 0.17 |
| search_misses (row calibration) | 0 | 0 | 0 |
| bw_uncertainty_pct, largest | 3.0 | 1.3 | 1.8 |
| crossover from the equations (MHz) | 1.43 to 1.87 | 1.36 to 1.85 | 1.48 to 1.85 |
| trim codes set | 13 to 22 | 9 to 17 | 16 to 25 |
| ktrim_fit (Ktrim 4672) | 4671 | 4746 | 4587 |
| Kvp at N = 20 (MHz/V) | 443.0 | 535.3 | 462.4 |
| Rp (kOhm), C2 (pF), fp (MHz) | 4.011, 4.038, 9.83 | 4.738, 4.518, 7.43 | 3.393, 3.583, 13.09 |
| Icp at trim 0 and a step (uA) | 65.58 + 4.092 | 58.60 + 3.652 | 73.36 + 4.584 |
| tr (ps) | 127.7 | 155.0 | 121.2 |
| gm (uA/V) | 29.40 | 24.48 | 35.15 |
| ring shunt (uA), exponent, band step c | 74.5, 0.496, 0.314 | 71.3, 0.469, 0.293 | 78.1, 0.519, 0.304 |
| ring error at fitted points, largest (%) | 0.69 | 0.89 | 0.58 |
| ring error held out, largest (%) | -5.88 (band 3) | -6.30 (band 3) | -5.14 (band 3) |
| Kvp error held out, band 3 code 512 (%) | -7.9 | -7.9 | -7.8 |
| DAC, pump and filter errors held out (%) | 0.0, -0.02, 1.3 | 0.0, -0.08, 1.2 | 0.0, 0.05, 1.3 |
| wall of the run, fits, rest (min) | 2.6, 0.7, 1.8 | 2.8, 0.7, 2.1 | 3.6, 1.4, 2.2 |

The tt figure of bw_min_mhz stood at 1.694 in this table before, from an earlier run. The runs at 8d5b44f and after give 1.700 (N = 20, band 2, trim 21). The runs shared the machine with other simulations at a load of 7 to 13, on two workers. The model loop reads every frequency in two records (three where they disagree). The cost of each part of the bench is given in the note on the cost of the model bench.

The bandwidth rows and the peaking row are met at every corner in the runs tabled above, with the ring's transconductor following Rp. The runs before it met them at tt only and missed bandwidth_high at ss (3.104 MHz) and bandwidth_low at ff (1.425 MHz), and "Bandwidth outside its limits at the slow and fast corners" gives the cause, the three attempts and their runs. The -3 dB point is placed within 2% in all but a few trim codes a corner, and the worst is 3.0% (tt, N = 20, band 1, trim 14, at 2.118 MHz, against 2.315 and 2.396 MHz at the trim code and the neighbour above). In the first version of this bench the worst case (tt, 4.6%) came from the integral path sitting at a fraction near 0.95, where the sigma-delta's tone wandered through 1.6 to 4 MHz, and records three times as long did not remove it, so the row figures carry that spread. The ring's band law misses the held-out band 3 by 5 to 7% at every corner, and its Kvp law by -7.8 to -7.9%, which the figures above do not include.

## Planted fault

tests/faults/cp-rp-width.patch draws Rp at the 0.35 um width of the bias resistors, so it reads 8.33 kOhm in place of 4.01 kOhm at tt. The slope-count trim does not see Rp, so the trim codes stay where they were and the crossover doubles. The fault check reruns the model bench at every corner with the patch applied, and bandwidth_high must go from met to missed. On the former transconductor the patched bench gave bw_max_mhz 5.08, 5.58 and 4.55 MHz at tt, ss and ff (`signoff sim` on a patched copy), at 53 CPU-minutes for the three corners, because a fault names a row and the bench makes every fit and loop run whatever row is asked for. With the follower transconductor it gives 5.60, 5.09 and 6.01 MHz, so bandwidth_high is missed at every corner (`signoff sim signoff/scofab.toml model --corner C` on a copy of commit 4a66dd7 with the patch applied). It also misses peaking at ss (1.74 dB) and relock at tt (50 us). The three corners took 9.6 minutes of wall time and 15.9 core-minutes, against about 36 and 53 before (note on the cost of the model bench).

## Step response for the loop bench

`scofab.model.model_step` runs the model loop from the state at which the transistor cycles start (band, code, the accumulator's 11 fraction bits, gear, vprop - vcm and the first phase error) through a 200 ps reference step, and returns the phase error of every reference cycle. A first Icarus run times the first fb edge, and the second places the first reference edge the given error ahead of it, as the transistor run does. The testbench loads the fraction and the gear into the RTL's registers by hierarchical assignment, because the integral path has no preset port for them yet. The fit comes from `fit_corner`, so the loop bench can make its own at its corner.

## What the model leaves out

- Noise of every kind, so the jitter row and the DN pulses that noise brings back are not judged here.
- The detector's charge curve near zero error (its step lies 7 to 12 ps late of the crossings on transistors) and any UP/DN mismatch. The measured DN/UP current ratio is printed as a check and not used.
- The settling of the DAC and bias after a code or trim change, and the glitch on vbcp when the pump is enabled.
- The ring's dependence on temperature at a held current (TC = 0) until the vco bench measures held-code drift, and its second-order dependence on vprop.
- The reference buffer's delay and the sampler's resolve time beyond a fixed 0.1 ns.
- In the bandwidth sweep, the logic's band search, lock detector and sequencer, which the harness stands in for, and acquisition, since each trim code starts at its equilibrium. The cold starts behind search_misses run the whole of scofab_ctrl.
