# Relock at ss with the counter's measured retiming

## What failed

With the retiming delay fitted at the corner, the model bench at ss (`signoff sim signoff/scofab.toml model --corner ss --out build/model-ss`, model fitted to the schematic blocks) gave a relock time of 7.55 us for the wake at N = 20 from 125 to 105 C, against the specification's 5 us (row relock). The same wake gave 1.55 us when the model took the plan's 200 ps. At tt the fitted delay (995.6 ps) left relock at 1.65 us, as before, and at ff (892.9 ps) it gave 1.89 us.

## Cause

The counter run at ss puts fb 1140.7 ps after the ring rise that ends its count, against the 200 ps that the model had assumed. Half a ring period of it is the prescaler acting on the ring's falling edge, and the rest is the prescaler's and the counter's own flip-flops.

We ran the same wake from the bench's own fit at ss, with its drift table, changing one parameter at a time (closed-loop testbench of the logic, case drift_wake):

| te0, offset (ps) | retiming (ps) | relock (us) |
|---|---|---|
| 46.12, -0.95 (fitted) | 1140.7 (fitted) | 7.55 |
| 46.12, -0.95 (fitted) | 200 | 1.49 |
| 35, 0 | 1140.7 (fitted) | 7.55 |
| 35, 0 | 200 | 1.51 |

The decision point has no effect. The retiming moves the first fb edge after the divider's release by about 0.9 ns against the reference, and from that start the pull-in takes five times as long. Every run ends locked at code 668 with no search. We have not yet traced the pull-in edge by edge, so it is not known whether the longer wake comes from a cycle slip or from the frequency aid.

## Fix

Not done. The wake's release of the divider, or the phase at which the pump is enabled, must take the counter's real delay into account, so that the first compared edges lie close together at every corner. The relock row then needs the model bench again at ss and ff. Until then the row is open at ss.
