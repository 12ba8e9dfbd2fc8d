# Detector step moved by the edge rates of ref and fb

## What failed

With the pfdcp bench driving ref through scofab_refbuf and fb through the counter's own retiming flop and driver, the release-one detector gave DN charge for small positive errors (ref first), where it should give UP. These are figures of a development run of the new bench at tt with the release-one detector (`signoff sim signoff/scofab.toml pfdcp --corner tt`, schematic). The run stopped at the charge step, because the charge near zero never turned to UP inside ±10 ps, so they were read from its waveforms.

| error at the inputs (ps) | 0.4 | 1.4 | 2.3 | 5.3 | 10.3 | 20.3 |
|---|---|---|---|---|---|---|
| charge (fC) | -18.4 | -20.7 | -20.3 | -16.2 | 0.0 | 29.0 |

The step lies near +10 ps, as in the ten transistor cycles of the loop, and the +10 ps point gives no charge at all. The bench with two equal buffers had put the step inside ±2 ps.

## Cause

The release-one detector sensed its inputs with nfet gates, so it switched near 0.55 V rather than at vdd/2. In the same run ref took 22.7 ps from 0.55 V to vdd/2 and fb took 35.4 ps, because fb comes from a smaller driver (pfet 3, nfet 1.5) into a similar load. fb therefore reached the detector about 13 ps earlier than its vdd/2 crossing says, relative to ref. The 10 to 90% edges were 122 ps on ref and 202 ps on fb.

## Fix

Each input of the detector now enters through two inverters before the latch. Where the first inverter trips sets how far the step moves with the edge rates, so we chose it with the bench. These are runs of the same bench at tt with the new latch (`signoff sim signoff/scofab.toml pfdcp --corner tt`, schematic). The second row was read from the run's waveforms, because that run stopped on a rounding of its stop time before it printed. The trips come from DC sweeps of the inverter alone.

| first inverter | DC trip at tt | te_step_ps | charge at -10 ps (fC) | charge at +10 ps (fC) |
|---|---|---|---|---|
| pfet 3, nfet 1 | 0.89 V | -14.7 | +12.5 (wrong sign) | 20.5 |
| pfet 3, nfet 3 | 0.80 V | -0.8 | -9.8 | 19.2 |
| pfet 1, nfet 4 | 0.73 V | -3.4 | -11.7 | 18.7 |

A trip at vdd/2 overshot. A loaded inverter answers a slow edge later than a fast one, so fb then reached the latch about 15 ps late. A low trip senses the slower edge earlier and cancels most of that delay. We kept pfet 1 and nfet 4, followed by pfet 3 and nfet 1.5 into the latch, because it gave the largest DN charge at -10 ps. Its te_step_ps at the three corners is given in the detector note. With equal drivers on both inputs (sampler bench) the step sits at -0.9 ps at tt, so the remaining offset of about 3 ps comes from the edge rates, and it differs between the bench's edges and any other pair of drivers.
