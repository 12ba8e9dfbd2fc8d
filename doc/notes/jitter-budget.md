# Jitter budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter row is an estimate. We build it from the ring's impulse sensitivity, measured with charge kicks, and from `.noise` of every block at its bias points. Every figure below is an estimate on the schematic, not a measured or extracted jitter.

The budget is `scofab.jitter.budget`, and the model bench runs it at every corner after its block fits. It runs in a process of its own with two workers, beside the bench's builds, drift runs, ramps and bandwidth cases, and a JitterError or a failed run stops the bench. The bench does not print `jitter_ps`, which waits for the seeded-noise run of the model loop, so the jitter row stays pending.

| figure | meaning |
|---|---|
| jitter_budget_ps | root sum of squares of the sources, 10 kHz to 25 MHz (estimate) |
| jitter_ring_inverters_ps, jitter_ring_mirrors_ps, jitter_dac_bias_ps, jitter_pump_rp_ps, jitter_refbuf_detector_ps, jitter_quantisation_ps | each source after the loop (estimate) |
| isf_rms, isf_dc | Γrms and Γdc of the kicked node, normalised to its qmax |
| dac_lsb_mhz | the DAC's LSB in MHz at the lock point of N = 20 |

The budget writes its results to the jitter folder of the bench's run folder: budget.json, the phase noise of each source after the loop (phase_noise.txt) and every deck and log. `make phase-noise RUN=build/model-tt/spec/model/tt` draws the phase noise by source from such a run into doc/plots/phase_noise_tt.png, and the corner in the file name is the last part of RUN.

## Runs

| run | what it gives |
|---|---|
| kicked ring | one transient of the bias, DAC, ring, output buffer and prescaler load at the band and code that the ring fit puts at N times 50 MHz (1 GHz for N = 20), with 20 kicks of 1 fC into a1 and one of 2 fC |
| ring noise | `.noise` of the current into a1 with all six ring nodes held at 16 states of one cycle, taken from the kicked run before its first kick |
| control noise | `.noise` at the sink gate vn, referred to a current into idac, for the DAC, the bias and the ring's input devices |
| pump noise | `.noise` of the current into vprop held at vcm, UP on at the trim code |
| detector edges | one small run for each of seven edges of the reference path, held halfway through the edge |

The kicked ring runs on one worker while the control, pump and edge runs follow one another on the other. The ring noise then runs as two decks of eight states, one on each worker.

The kicks are 20 ps triangles, 2.38 cycles apart, so their phases spread evenly over the cycle. The run goes on for four cycles after the last kick, so that the period drift always has two whole periods after that kick's recovery. The shift of each kick comes from the edges of all six ring nodes in both directions, fitted by least squares before and after the kick with one local period and an offset for each kind of edge. The first cycle after a kick is left out. The run uses trap integration with 200 steps a cycle. Noise runs use the default sparse solver, because KLU breaks `.noise`.

## Conversion to phase noise

- The ring's devices are placed by what their noise reaches: a ring node (inverters, keepers, band switches), a stage (the stage sink and source) or the whole ring (the mirror leg and pfet diode). White noise enters through the rms over the cycle of the sensitivity times the noise current, at all six nodes. Flicker noise of a device enters through the mean of that product, added coherently over the nodes the device reaches.
- The DAC, the bias and the ring's input devices (diode, offset sinks, pass switch, transconductor) act on the control current and are converted through Kdac, the slope df/dI of the ring fit at the lock code. The fit's shunt (the 50 uA that the offset sinks take) carries no ring current, so Kdac = a·f/(I − shunt). The same slope gives the LSB in Hz for quantisation.
- Pump noise flows only while UP is on, for (te0 + tr)/Tref of the cycle, so its white part is scaled by that duty and its flicker by its square. Rp acts all the time. Both are referred to a timing error at the detector as current times Tref/Icp.
- A detector or buffer edge moves by the noise charge that its node collects while it is charged to mid-rail, divided by the charging current. The window is C·Vdd/(2I), with C and I from the held node. The detector's edges are counted twice because the reset path ends the UP pulse through as many gates.
- Quantisation is the first-order sigma-delta on the DAC at 50 MHz, with the LSB in Hz of the band that puts the output frequency lowest in its middle half, where the LSB is largest against the DAC current.

Noise at the ring and its control is high-passed by 1/(1 + G), and timing noise at the detector is low-passed by G/(1 + G). G is the proportional path of the loop equations, recovered from their sampled-data closed-loop response as H/(1 − H), plus the integral path Ki·Tref²·z^(1 − 1.5)/(z − 1)². Ki uses the linearised sampler gain at the rms phase error at the sampler, which the budget finds by iteration from the same spectra. Each source is integrated from 10 kHz to 25 MHz.

## Results

All figures are estimates on the schematic, from the model bench with the budget in it:

| corner | run | commit |
|---|---|---|
| tt | `signoff sim signoff/scofab.toml model --corner tt --out build/model-tt` | 125afec |
| ss | `signoff sim signoff/scofab.toml model --corner ss --out build/model-ss` | cadeddc |
| ff | `signoff sim signoff/scofab.toml model --corner ff --out build/model-ff` | 0fd6d0e |

The budget's code is the same in all three except the held edges (below), and the edges of 0fd6d0e give the same current, capacitance and jitter to four digits at tt and ss as the runs above.

| source (ps rms, 10 kHz to 25 MHz, estimate) | tt | ss | ff |
|---|---|---|---|
| ring inverters, keepers and band switches | 3.04 | 3.56 | 3.91 |
| ring mirrors and transconductor | 54.40 | 50.40 | 59.26 |
| DAC and bias currents | 188.25 | 191.72 | 145.46 |
| pump and Rp | 1.52 | 1.76 | 1.13 |
| reference buffer and detector | 0.05 | 0.06 | 0.04 |
| DAC quantisation after the sigma-delta | 3.07 | 3.95 | 2.96 |
| root sum of squares, against 12 (stretch 10) | 196.01 | 198.31 | 157.15 |

| loop point and ring (estimate) | tt | ss | ff |
|---|---|---|---|
| band, lock code of N = 20 by the ring fit | 1, 340.7 | 1, 692.7 | 3, 606.4 |
| Kdac | 15.17 MHz/uA | 12.70 MHz/uA | 9.43 MHz/uA |
| dac_lsb_mhz at the lock point | 0.640 | 0.478 | 0.446 |
| LSB for quantisation (band) | 0.640 MHz (1) | 0.826 MHz (0) | 0.623 MHz (2) |
| ring in the kicked run | 1000.6 MHz | 990.9 MHz | 1053.8 MHz |
| sensitivity rms, dc | 0.0122, 0.0016 rad/fC | 0.0140, 0.0031 rad/fC | 0.0101, 0.0033 rad/fC |
| qmax of a1 | 80.3 fC | 77.8 fC | 101.6 fC |
| isf_rms, isf_dc | 0.98, 0.13 | 1.09, 0.24 | 1.02, 0.34 |
| double kick against the single kicks | 5.7 % | 4.1 % | 8.5 % |
| period drift over the kicks | 0.02 % | −0.03 % | −0.01 % |
| rms phase error at the sampler | 210 ps | 213 ps | 172 ps |

The estimate is 13 to 17 times the specification's 12 ps at every corner, and the DAC and bias line is most of it. Its cause is the flicker noise of the bias current that the DAC and the pump copy (see the bias flicker note). The line is lower at ff mostly because Kdac is lower in band 3 there. At ff the kicked ring ran 5.4 % above the 1 GHz that the ring fit gives for band 3, code 606. The edges of the reference path each add 0.01 to 0.11 ps rms of white jitter.

The phase noise by source is in doc/plots/phase_noise_tt.png, phase_noise_ss.png and phase_noise_ff.png, drawn from these runs with `make phase-noise RUN=build/model-C/spec/model/C`.

## Held edges at ff

The first ff run of the bench with the budget in it stopped at the detector's edge upxb, and the study had stopped at the buffer's edge refbuf_out before. Both operating points failed gmin and source stepping, and ngspice then converged by a transient. The budget rejects such a point. With ref high, the detector's ref arm and its fb seen node both float at DC, since neither the precharge nor the reset drives them, so the operating point had no unique solution. The transient's point at refbuf_out had the arm at 0.76 V and the fb grant at 0.81 V, a half-switched latch.

Every edge now holds both nodes at vdd, where the precharge leaves them ahead of a reference edge. Gmin stepping then converges at every corner, and the latch sits in its expected state (UP high, DN and rst low). The edges' own figures at tt and ss did not move. The ff figures above come from the run with this fix (0fd6d0e).

## Amplitudes for the seeded-noise run

`scofab.jitter.seeded_noise` returns the amplitudes for the model's seeded-noise run from the same results.

| amplitude (1 GHz, schematic, estimate) | tt | ss | ff |
|---|---|---|---|
| white timing noise at the detector's input, per reference edge | 4.40 ps rms | 5.84 ps rms | 3.50 ps rms |
| free-running ring, phase step over one reference period from white frequency noise | 59.0 ps rms | 52.1 ps rms | 35.8 ps rms |
| free-running ring, flicker frequency noise at 10 kHz (falls as 1/f) | 4.1e7 Hz²/Hz | 2.6e7 Hz²/Hz | 2.6e7 Hz²/Hz |

Both ring figures are dominated by the control current's noise and fall with it.

## Ring inverter length

We ran the ring's twelve inverters at 0.15 um, as drawn, and at 0.30 um with the same widths, each from a copy of the netlist in the run folder, at tt (schematic). The ring fit for 0.30 um was redone from its own ring runs, and everything else came from an earlier tt model run, made before the Kdac correction. The commands were:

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

| run (schematic) | kicked ring | ring noise, two decks side by side | other noise runs | budget wall | budget CPU |
|---|---|---|---|---|---|
| model bench, tt, 1 GHz | 233 s | 26 and 31 s | 48 s | 264 s | 299 s |
| model bench, ss, 1 GHz | 221 s | 54 and 63 s | 27 s | 284 s | 346 s |
| model bench, ff, 1 GHz | 236 s | 80 and 88 s | 23 s | 324 s | 416 s |

The budget takes 5 to 7 core-minutes a corner, and the kicked ring is most of its wall time. The model cost note gives the whole bench's time before and after the budget moved into it. The ring length runs took 343 and 376 s of wall time for one budget each, with the ring noise in one deck.

## Not covered

- The divider and the sampler have no line. The sampler acts only through the integral path, and the divider's edges reach the detector like the reference's.
- The reset path is counted as a copy of the reference path, not simulated.
- The flicker of a device is assumed to reach a node with the same sign over the cycle.
