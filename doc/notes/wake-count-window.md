# The first count window after a wake

## What failed

The model bench met relock at 1.56, 1.74 and 1.92 µs at tt, ss and ff (CI run at 6fdbcff), but its wake was fitted to blocks cut from scofab_pll and woken at one band and code per corner, and its ring lost no phase when the pump returned. We now wake the whole scofab_pll on transistors from a long standby at the cold starts' locks at N = 12, 16 and 20, and fit the ring model's restart and its loss at the pump's return to that run (scofab/wake.py). With the sequencer as it stood, every model wake's first count window read 65 fb edges, and the sequencer took that phase transient for a frequency error, turned the pump off and aided.

Model bench, schematic, `signoff sim signoff/scofab.toml model --corner C` at 3a83f4e:

| figure | tt | ss | ff |
|---|---|---|---|
| first fb after its reference edge, N = 12, 16, 20 (ns) | 10.06, 8.08, 9.63 | 11.73, 10.33, 9.90 | 8.89, 8.36, 7.58 |
| latest fb after its reference edge, wake_fb_late (ns) | 15.43 | 14.79 | 16.34 |
| ring's loss at the pump's return (ns) | 5.84 to 6.32 | 4.62 to 5.19 | 6.41 to 6.64 |
| first windows after a wake that missed 64 | 18 of 18 | 9 of 9 | 9 of 9 |
| relock (µs) | 10.26 | 11.58 | 32.00 |

## Cause

There were two faults, and either one moved fb across the reference's falling edge, where scofab_search samples fb's count.

- The ring and the divider were released together on a rising edge. After a long standby the ring's first edge comes 7 to 10 ns after en, and the first fb edge a divider delay later, so fb started up to 11.7 ns behind its reference edge at ss, already past the falling edge.
- The pump turns its groups off at their cascode gates, which sit at vdd (pfets) and vss (nfets) while off. When off falls, those gates are switched back to vbcp and vbcn and share their charge with the lines. vbcp rose by about 0.40 V and took 20 ns to return. The DAC's cascodes hang on vbcp, so idac dipped by about 70 mV and the ring's periods stretched from 1.01 to 2.05 ns at ss and N = 20. The ring lost 4.6 to 6.6 ns, and fb came up to 16.3 ns late.

The proportional path then pulled fb back across the falling edge inside the first window after the wake.

## Fix

- scofab_seq starts the ring on the falling edge that takes it out of standby and releases the divider on the next rising edge. The ring is running or about to start when the divider lets go, so fb first rises a divider delay to a ring period after the rising edge at every corner. The first fb edge still ends the detector's stale pulse of its own reference edge (note on the first fb edge after a wake). The divider's reset may now end near a ring edge, which can move the first fb edge by one ring period and no more.
- A 20 pF MOS capacitor (xcbcp, pfet gate to vdd) holds vbcp when the pump returns. In development decks of the whole scofab_pll (ss, N = 20), ideal 20 pF capacitors on vbcp and vbcn held vbcp's step to 4.6 mV and left no stretched ring period, and the MOS capacitor on vbcp alone did the same. vbcn still falls by about 0.5 V at the pump's return, but it biases only the pump's own nfet cascodes and reference, and the ring does not depend on it.

We did not keep the pump's currents running into the dummy branch while off, because that needs a gate on each of the detector's outputs in the drawn block. A cascode line of the DAC's own would have added a port to scofab_bias and to every bench deck that places it.

## Results

Model bench, schematic, `signoff sim signoff/scofab.toml model --corner C` at 0c11d6a:

| figure | tt | ss | ff |
|---|---|---|---|
| first fb after its reference edge, N = 12, 16, 20 (ns) | 1.55, 1.51, 1.51 | 1.72, 1.42, 1.80 | 2.34, 1.88, 1.29 |
| latest fb after its reference edge, wake_fb_late (ns) | 1.55 | 2.18 | 4.13 |
| ring's loss at the pump's return (ns) | -0.25 to -0.02 | -0.17 to -0.02 | -0.65 to -0.17 |
| first windows after a wake that missed 64 | 0 of 18 | 0 of 9 | 0 of 9 |
| relock (µs) | 1.51 to 1.57 | 1.47 to 1.85 | 1.71 to 1.93 |

Every other row of the bench was met as before, and jitter still has no figure of the seeded-noise run (pending). A loss below zero means the ring ran faster than its held period once the detector's first pulses acted, so the model takes it as no loss. The transistor wakes took 181 to 234 s of wall time on two workers, and the whole bench 377 to 530 s at tt, ss and ff. The logic bench met both rows (`signoff sim signoff/scofab.toml logic`), and the standby bench, which now releases the divider 10 ns after en, met every row at tt, ss and ff with 351.8, 347.5 and 372.7 µA in standby and restarts of 11.42, 14.33 and 10.05 ns (`signoff sim signoff/scofab.toml standby --corner C` at 0c11d6a).

The start bench with the capacitor met bias_start at 4737.5, 5514.6 and 4250.3 ns at tt, ss and ff (`signoff sim signoff/scofab.toml start --corner C`, development worktree with the capacitor alone), against 4851, 5774 and 4323 ns in the CI run at 6fdbcff.
