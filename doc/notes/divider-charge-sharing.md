# Prescaler charge sharing in the first TSPC stage

## What failed

The first cut of scofab_prescaler divided by 1 instead of 2 with mc low. It was seen in a development deck at tt with a 1.4 GHz pulse clock (50 ps edges, two inverters) on the schematic. Divide by 3 with mc high worked.

## Cause

Each flip-flop's first stage is a NOR with a clocked pmos in its pull-up stack. We had placed the clocked pmos at vdd and the data pmos next to the output node (xa). While the clock is low the two internal stack nodes charge to vdd. When A fell during the evaluation phase, its pmos turned on and shared that charge onto xa, which rose to about 1.2 V while the clocked pmos was off. The second stage took this as a 1 and discharged, so A rose again in the same cycle.

## Fix

The clocked pmos now sits next to the output node in both flip-flops, so the stack is cut off from xa during evaluation. The same deck then counted 2 and 3 at tt, and the prescaler alone divided correctly up to 2.8 GHz at tt, ss and ff.
