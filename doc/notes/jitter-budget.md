# Jitter budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter row is an estimate. We build it from the ring's impulse sensitivity, measured with charge kicks, and from `.noise` of every block at its bias points. Every figure below is an estimate on the schematic, not a measured or extracted jitter. The budget is `scofab.jitter.budget`. The figures below were made when the model bench ran it after its block fits. While the budget stays far above the row, it runs outside CI as the jitter study (`make jitter`, bench jitter of signoff/studies/studies.toml), which makes the same fits and prints `jitter_budget_ps` and one figure for each source. Neither prints `jitter_ps`, which waits for the seeded-noise run of the model loop.

| figure | meaning |
|---|---|
| jitter_budget_ps | root sum of squares of the sources, 10 kHz to 25 MHz (estimate) |
| jitter_ring_inverters_ps, jitter_ring_mirrors_ps, jitter_dac_bias_ps, jitter_pump_rp_ps, jitter_refbuf_detector_ps, jitter_quantisation_ps | each source after the loop (estimate) |
| isf_rms, isf_dc | Γrms and Γdc of the kicked node, normalised to its qmax |

## Runs

| run | what it gives |
|---|---|
| kicked ring | one transient of the bias, DAC, ring, output buffer and prescaler load at the band and code that the ring fit puts at N times 50 MHz (1 GHz for N = 20), with 20 kicks of 1 fC into a1 and one of 2 fC |
| ring noise | `.noise` of the current into a1 with all six ring nodes held at 16 states of one cycle, taken from the kicked run before its first kick |
| control noise | `.noise` at the sink gate vn, referred to a current into idac, for the DAC, the bias and the ring's input devices |
| pump noise | `.noise` of the current into vprop held at vcm, UP on at the trim code |
| detector edges | one small run for each of seven edges of the reference path, held halfway through the edge |

The kicks are 20 ps triangles, 2.38 cycles apart, so their phases spread evenly over the cycle. The run goes on for four cycles after the last kick, so that the period drift always has two whole periods after that kick's recovery. The shift of each kick comes from the edges of all six ring nodes in both directions, fitted by least squares before and after the kick with one local period and an offset for each kind of edge. The first cycle after a kick is left out. The run uses trap integration with 200 steps a cycle. Noise runs use the default sparse solver, because KLU breaks `.noise`.

## Conversion to phase noise

- The ring's devices are placed by what their noise reaches: a ring node (inverters, keepers, band switches), a stage (the stage sink and source) or the whole ring (the mirror leg and pfet diode). White noise enters through the rms over the cycle of the sensitivity times the noise current, at all six nodes. Flicker noise of a device enters through the mean of that product, added coherently over the nodes the device reaches.
- The DAC, the bias and the ring's input devices (diode, offset sinks, pass switch, transconductor) act on the control current and are converted through Kdac, the slope df/dI of the ring fit at the lock code. The fit's shunt (the 50 uA that the offset sinks take) carries no ring current, so Kdac = a·f/(I − shunt). The same slope gives the LSB in Hz for quantisation.
- Pump noise flows only while UP is on, for (te0 + tr)/Tref of the cycle, so its white part is scaled by that duty and its flicker by its square. Rp acts all the time. Both are referred to a timing error at the detector as current times Tref/Icp.
- A detector or buffer edge moves by the noise charge that its node collects while it is charged to mid-rail, divided by the charging current. The window is C·Vdd/(2I), with C and I from the held node. The detector's edges are counted twice because the reset path ends the UP pulse through as many gates.
- Quantisation is the first-order sigma-delta on the DAC at 50 MHz, with the LSB in Hz of the band that puts the output frequency lowest in its middle half, where the LSB is largest against the DAC current.

Noise at the ring and its control is high-passed by 1/(1 + G), and timing noise at the detector is low-passed by G/(1 + G). G is the proportional path of the loop equations, recovered from their sampled-data closed-loop response as H/(1 − H), plus the integral path Ki·Tref²·z^(1 − 1.5)/(z − 1)². Ki uses the linearised sampler gain at the rms phase error at the sampler, which the budget finds by iteration from the same spectra. Each source is integrated from 10 kHz to 25 MHz.

## Results

The figures in this section were made before the Kdac correction, which raises every line through the control current by about 1.8 at tt. The bias flicker note gives the corrected figures.

From `signoff sim signoff/scofab.toml model --corner tt --out build/model-tt` and the same at ff (`--out build/model-ff`), on the schematic. The ring ran at 1004.6 MHz in band 1, code 402 at tt, and at 1010.3 MHz in band 2, code 368 at ff.

| source | tt (ps rms, estimate) | ff (ps rms, estimate) |
|---|---|---|
| ring inverters, keepers and band switches | 3.19 | 4.29 |
| ring mirrors and transconductor | 49.7 | 64.3 |
| DAC and bias currents | 139.5 | 156.5 |
| pump and Rp | 1.67 | 1.24 |
| reference buffer and detector | 0.08 | 0.07 |
| DAC quantisation after the sigma-delta | 2.11 | 2.08 |
| root sum of squares, against 12 (stretch 10) | 148.2 | 169.3 |

The estimate is more than ten times the specification's 12 ps, and the cause is the flicker noise of the bias current that the DAC and the pump copy (see the bias flicker note). The phase noise by source is in doc/plots/phase_noise_tt.png, made from the same run with `python3 -m scofab.jitter build/model-tt/spec/model/tt/jitter doc/plots/phase_noise_tt.png`.

The kicked run at tt gave these sensitivity figures (ff gave 0.0120 rad/fC rms, 0.0009 rad/fC dc and 2.0 % for the double kick):

| figure | value |
|---|---|
| sensitivity, rms over the cycle | 0.0130 rad/fC |
| sensitivity, dc | 0.0015 rad/fC |
| qmax of a1 (C at 1 GHz times the swing) | 75.7 fC |
| Γrms, Γdc with that qmax | 0.98, 0.11 |
| double kick against the single kicks | 0.3 % of the largest value |
| period drift from before the first kick to after the last | 0.03 % |

The rms phase error at the sampler came out at 160 ps, so the linearised integral path is weak and the loop removes little of the control current's flicker. The edges of the reference path each add 0.03 to 0.10 ps rms of white jitter.

## Amplitudes for the seeded-noise run

`scofab.jitter.seeded_noise` returns the amplitudes for the model's seeded-noise run from the same results. The figures below come from the 0.15 um budget at 600 MHz in the ring length runs (below), because the tt model run above was made before the ring's amplitude was split into white and flicker frequency noise.

| amplitude (tt, 600 MHz, schematic) | value (estimate) |
|---|---|
| white timing noise at the detector's input, per reference edge | 5.1 ps rms |
| free-running ring, phase step over one reference period from white frequency noise | 44.8 ps rms |
| free-running ring, flicker frequency noise at 10 kHz (falls as 1/f) | 7.8e6 Hz²/Hz |

Both ring figures are dominated by the control current's noise and fall with it.

## Ring inverter length

We ran the ring's twelve inverters at 0.15 um, as drawn, and at 0.30 um with the same widths, each from a copy of the netlist in the run folder, at tt (schematic). The ring fit for 0.30 um was redone from its own ring runs, and everything else came from the tt model run above. The commands were:

- `python3 -m scofab.ringlength --header build/model-tt/spec/model/tt/header.spice --netlist build/model-tt/spec/model/tt/cells.spice --fit build/model-tt/spec/model/tt/fit.json --lengths 0.3 --folder build/ring-length-tt-030` for the 0.30 um range, which stopped at the budget because no band reaches 1 GHz,
- the same with `--lengths 0.15 0.3 --ratio 12 --folder build/ring-length-tt-n12` for both budgets at 600 MHz, the highest ratio that both rings reach.

| figure (tt, schematic) | 0.15 um | 0.30 um |
|---|---|---|
| band 7, code 0 | 393.6 MHz | 215.3 MHz |
| band 7, codes 256 to 768 | 454.3 to 573.5 MHz | 245.6 to 303.1 MHz |
| band 0, codes 256 to 768 | 1102.2 to 1341.6 MHz | 529.8 to 636.1 MHz |
| band 0, code 1023 | 1451.6 MHz | 684.3 MHz |
| budget at 600 MHz, ring inverters (estimate) | 3.94 ps | 2.78 ps |
| budget at 600 MHz, ring mirrors (estimate) | 56.4 ps | 45.6 ps |
| budget at 600 MHz, DAC and bias (estimate) | 136.9 ps | 129.5 ps |
| budget at 600 MHz, total (estimate) | 148.1 ps | 137.4 ps |
| sensitivity rms, Γrms | 0.0104 rad/fC, 1.14 | 0.0094 rad/fC, 0.99 |
| double kick against the single kicks | 0.4 % | 5.3 % |

At 0.30 um the ring runs at about half the speed, and its fastest band ends at 684 MHz, so the output range row cannot be met at the same widths. The inverters' own line falls by about 30 %, but that line is 3 % of the total. The two totals differ mostly because Kdac is lower in the slower ring.

We keep the inverters at 0.15 um. Twice the minimum length does not fit the range, and the jitter it would save is small beside the control current's flicker noise, which must be fixed first.

## Cost

| run (schematic) | kicked ring | ring noise | other noise runs | budget wall |
|---|---|---|---|---|
| model bench, tt, 1 GHz | 256 s | 90 s | 23 s | 347 s |
| model bench, ff, 1 GHz | 283 s | 210 s | 28 s | 493 s |
| ring length, 0.15 um at 600 MHz | 250 s | 93 s | 16 s | 343 s |
| ring length, 0.30 um at 600 MHz | 277 s | 98 s | 20 s | 376 s |

A budget takes 6 to 9 core-minutes a corner, against the 4 core-minutes planned, and the kicked ring is two thirds of it. The machine was shared with other simulations during these runs, and an idle machine gave about 13 ms a time point against 16 to 21 ms here. The whole model bench at tt took 13.4 minutes of wall time and 18.6 core-minutes (`/usr/bin/time`).

## Not covered

- The divider and the sampler have no line. The sampler acts only through the integral path, and the divider's edges reach the detector like the reference's.
- ss has not been run yet.
- The reset path is counted as a copy of the reference path, not simulated.
- The flicker of a device is assumed to reach a node with the same sign over the cycle.
