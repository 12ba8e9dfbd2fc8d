# Modulus-control timing

## What failed

With the counter clocked on the rising edge of the prescaler output, ratio 13 counted 12 in every fb period at 2.0 GHz at tt, while 2.8 GHz and 1.4 GHz counted right. It was seen in a frequency sweep of the development deck (pulse clock with 50 ps edges through two inverters, schematic). Ratios 12 and 20 were not affected because they keep mc low.

## Cause

The prescaler samples A AND mc at the ring edge after A rises. With the counter clocked on the rising edge of out, a new mc had one ring period, less its own delay, to reach the prescaler. The failure at a 0.5 ns ring period puts that delay at about 0.5 ns at tt, where mc arrived just as it was sampled. At shorter periods the count moved one prescaler cycle later and stayed right, so the fault showed only in a band of frequencies and would have been missed by a check at the top frequency alone.

## Fix

The counter's flip-flops now act on the falling edge of out, which comes at the same ring edge where the prescaler samples mc. The new mc then has two ring periods to settle, less its delay, and the sample at that edge is taken before mc moves (mc follows it by at least 0.28 ns, at ff). The counter also lost one clock inverter in the mc path. Two ring periods must now exceed the mc delay plus the settling of the prescaler's first stage. The measured mc delay is at most 0.49 ns (ss), so this holds well above the highest frequency at which the counter works at every corner. After the fix, ratio 13 counted right at every frequency tried from 0.4 GHz up to the counter's limit at each corner (see the divider design note).
