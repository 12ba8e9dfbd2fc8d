# Bias: start of a transient at the fast corner

## What failed

In the ff point runs of the vco bench (band 0, code 0 and code 256, schematic), the supply currents at t = 0 were 14.8 mA for the bias and 132 mA for the DAC. Within 1 ns they fell to a few microamps and climbed back over about 40 ns, so the ring settled only after 80 to 160 ns. The ngspice log of each run reports that dynamic gmin stepping failed and true gmin stepping completed.

## Cause

The operating point is not a solution of the circuit. The vco bench sets `.option bypass=1`. When dynamic gmin stepping fails, the true gmin stepping run then accepts an iterate in which bypassed devices still carry old currents. The node voltages are inside the rails (vbn 0.653 V, vbp 0.860 V, start-up node 0.453 V) but do not match the branch currents, so the transient begins by discharging this state and the bias has to start up again from near zero.

We checked the bias as follows:

- The same ff deck with only `bypass=0` still needs true gmin stepping but lands on the running state. Every bias output then holds within 0.07 % from t = 0 to 50 ns.
- With the bias replaced by ideal sources at its running voltages, dynamic gmin stepping still fails in that deck. The failure therefore comes from the rest of the deck (ring with its `.ic`, buffer, prescaler) and not from the bias.
- The bias alone at ff, and the bias with the DAC and the ring, converge by dynamic gmin stepping to the running state at tt, ss and ff.

## Fix

The bias circuit is unchanged, because it is not the cause. The vco bench must run its operating point without device bypass (`bypass=0`). Only the run that finds the operating point needs this if the bench splits its runs. A stronger start-up (pull-up about 1.5 uA, wider kick device) was tried and cut the recovery from a wrong initial state only from 28 ns to 20 ns at ff, while raising the supply current by 7 uA, so it was not kept.

## Results

All figures are schematic, from ngspice 45 development decks that are not committed. The bias with the DAC at code 1023 feeds the vco's idac input, with the ring stopped (en low) or running (en high, started by the bench's `.ic`). Currents are averaged over 0 to 2 ns and 45 to 50 ns, because point samples with trap integration and `bypass=1` ripple by up to 15 %.

| corner | ring | bias supply, 0 to 2 ns | bias supply, 45 to 50 ns | idac, 0 to 2 ns | idac, 45 to 50 ns | worst output drift |
|---|---|---|---|---|---|---|
| tt | stopped | 135.1 uA | 135.3 uA | 119.9 uA | 120.0 uA | 0.55 % (vbcp) |
| tt | running | 135.3 uA | 135.3 uA | 119.9 uA | 120.3 uA | 0.42 % (vbcp) |
| ss | stopped | 137.3 uA | 137.6 uA | 106.3 uA | 106.2 uA | 0.24 % (vbcp) |
| ss | running | 137.3 uA | 137.6 uA | 105.8 uA | 106.4 uA | 0.22 % (vbcp) |
| ff | stopped | 137.8 uA | 137.9 uA | 136.5 uA | 136.5 uA | 0.33 % (vbcp) |
| ff | running | 137.8 uA | 137.8 uA | 136.3 uA | 136.6 uA | 0.49 % (vbcp) |

The vco bench deck at ff, band 0, code 0, with `bypass=0` (otherwise unchanged) gives 138.0 uA in the bias and 155.3 uA in the DAC at t = 0, with the same values at 50 ns.

At ff the DAC delivers 136.5 uA at code 1023 once the bias is running, against 120.0 uA at tt. The 1218 MHz reading at ff band 0 code 1023 is therefore not caused by a DAC or bias shortfall at -40 C. It is most likely the wrong start described above, but the vco bench has not been rerun at that point.

The vco bench and the divider check now run with bypass off.
