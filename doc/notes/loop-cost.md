# Cost of the transistor loop and the form of the loop bench

The loop bench (`benches/loop.py`) uses the specification's two-run form. A full closed-loop run on transistors would take about two hours a corner, four times the 30 minutes that a corner may take, so it is not run in CI.

## Timing run

Before choosing the form we timed 200 ns of the whole transistor deck at tt (schematic, tt models and 1.8 V as signoff writes them, 916 MOSFETs in scofab_pll at the time, trap integration with at most 16.7 ps a step, ngspice 45 on one thread).

| solver | simulated | time points | iterations | CPU |
|---|---|---|---|---|
| SPARSE (default) | 200 ns | 14,783 | 54,196 | 617 s |
| SPARSE (default) | 50 ns | 4,841 | 17,080 | 238 s |
| KLU | 50 ns | 4,832 | 17,057 | 145 s |

We use KLU in every loop deck. The transistor run of the final bench (table below) confirms the rate at about 3.5 s of CPU for each simulated nanosecond.

A full run needs the start, the acquisition from -1 ns, 20 cycles of hold and about 15 cycles after the 200 ps step. The swap runs in "Swapping the loop's blocks to transistors" settled in 5 to 15 cycles from a good preset, and earlier swap runs whose DAC stand-in sat 13 LSB off took over 60 cycles, so a full run is 80 to 100 reference cycles, or 1.6 to 2 us. At 3.5 s a nanosecond that is 95 to 120 minutes a corner.

## Two-run form

- Settling run: the ring, prescaler and counter are one phase integrator (`benches/models/scofab_ring_divider_model.sp`) fitted at the corner to the transistor ring and DAC, and every other block is transistors. The run starts from the preset code with a -1 ns phase error, settles for 30 cycles, and takes a 200 ps reference step, which it follows for 8 cycles. Its step is at most 100 ps (1/200 of the reference period), because no gigahertz waveform is left in the deck.
- Transistor run: every block is transistors. The run starts at the settled code, with vprop where it sits before the UP pulse in lock, and with the first reference edge leading the first fb edge by the settled phase error. It holds ten reference cycles at no more than 16.7 ps a step (50 steps a VCO cycle). It checks that every fb period holds exactly 20 ring edges and that each cycle's pump charge has the sign of its phase error.

hold_error_ps, spe_ps, power_mw, dn_charge_fc and decision_to_dac_ns come from the ten transistor cycles. Figures named `settle_*` come from the settling run, which is partly model.

The start code needs the ring as it runs in the loop deck. While the settling run goes on, a short run of the transistor loop deck at the preset code, with vprop at vcm, counts the ring's edges up to the divider's first fb edge. At tt it measured 992.9 MHz at code 378, where the oscillator bench gave 1000.0 MHz. A 0.7% slower ring would move the phase by about 140 ps in the first cycle, so the bench moves the start code by the difference (16 LSB at tt). We have not separated the causes. The top level's wire loads on the ring, which the oscillator bench does not have, are the obvious one.

A first version of the bench ran every step in turn, with 45 settling cycles and 15 after the step. It took 25.0 minutes at tt, and at ss and ff it did not finish within 30 minutes while both corners shared two cores. The settling run now has 30 and 8 cycles, which still leaves the 20-cycle hold window well after the loop settles (6 to 7 cycles at tt and ss), and the ring check runs beside it.

## Cost of the bench at tt

Run `signoff sim signoff/scofab.toml loop --corner tt -j 1` (schematic, 1117 MOSFETs in scofab_pll).

| step | runs | CPU or wall | time points |
|---|---|---|---|
| ring points (band, code, Kvp) | 6, two at a time | 112 s wall | |
| DAC operating point | 1 | under 5 s | |
| settling run | 1 | 416 s CPU | 22,954 |
| ring check and first fb edge | 2 | 149 s CPU | 4,728 |
| transistor run | 1 | 798 s CPU | 26,071 |
| whole bench | | 1499 s wall (25.0 min) | |

This is about 27 core-minutes a corner and 80 for the three corners, which leaves CI within 150 core-minutes with the other benches' 60.

## Figures at tt

| figure | value | run |
|---|---|---|
| hold_error_ps | 43.4 | transistor run |
| spe_ps | 22.6 | transistor run |
| power_mw | 4.64 | transistor run |
| dn_charge_fc | 2.20 | transistor run |
| decision_to_dac_ns | 10.31 | transistor run |
| count_misses | 0 | transistor run |
| wrong_sign_cycles | 1 | transistor run |
| settle_start_error_ps | -1191 | settling run (model ring and dividers) |
| settle_hold_error_ps | 65.2 | settling run (model ring and dividers) |
| settle_spe_ps | 43.7 | settling run (model ring and dividers) |
| settle_step_peak_ps | 156.7 | settling run (model ring and dividers) |

The one cycle of wrong sign has a phase error of +1 ps and a DN pulse of 22 fC, so the detector's own zero lies at least 1 ps late of the mid-supply crossings at its inputs. The DN charge per cycle is that single pulse spread over the ten cycles. The bench does not yet print spur_dbc or step_error_pct, so the spur and model agreement rows stay unmeasured.
