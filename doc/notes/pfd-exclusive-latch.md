# Exclusive split-reset detector

## Design

The detector follows the two-path reset of "A Phase-Locked Loop with a Phase/Frequency Detector of New Structure" (section 3-3), moved to rising edges. Each input has a dynamic latch of two stages:

- an arm node, precharged while the input is low and pulled low by the reset,
- a seen node, which falls on the input's rising edge while the arm node is high,
- a grant node, which falls on the same edge through a three-high stack whose middle device is gated by the other side's grant node.

The grant nodes form a NAND latch. The first side to fall turns off the other side's stack and turns on its pull-up, so the second edge cannot raise the other output. This is the path that keeps UP and DN from being high together. The second path is the reset: a NOR of the two seen nodes drives rst high once both edges have arrived, rst pulls both arm nodes low, and both grant nodes return high. The reset is taken from the seen nodes rather than from the input levels, so that it does not depend on the width of the fb pulse.

Each grant node drives a low-threshold inverter, so an undecided latch near zero error leaves both outputs low. The outputs up and upb (dn and dnb) come from two paths of equal delay (one inverter and a pass gate, against two inverters) and drive the pump's steering switches.

The reset path, which the sampler's te0 skew copies, is made of these gates:

| stage | devices (um) |
|---|---|
| seen node | pfet w = 1 pull-up gated by arm, two nfet w = 1 in series (input, arm) |
| reset NOR | two pfet w = 3 in series, two nfet w = 0.5 in parallel |
| arm discharge | nfet w = 1.5 gated by rst, against a pfet w = 1.5 precharge |
| grant release | pfet w = 1.5 gated by arm |

Every device is l = 0.15 um.

## Results

Figures from signoff sim runs of the pfdcp bench at each corner (schematic, trim 16, vprop loaded by the filter and the stopped oscillator):

| figure | tt | ss | ff |
|---|---|---|---|
| sign_charge_min_fc | 25.38 | 24.14 | 23.45 |
| growth_min_fc | 1.24 | 2.77 | 3.37 |
| overlap_ps | 0 | 0 | 0 |
| q_up_min_fc | 30.23 | 28.90 | 30.05 |
| tr_ps | 207.7 | 219.9 | 168.8 |
| icp_ua | 127.7 | 115.4 | 149.6 |

The overlap is taken at vdd/2 on up and dn. That is below the real switch thresholds (the steering switches' sources sit near 1.2 V and 0.8 V), so it counts more overlap than the pump would see. At tt and ss the latch leaves both outputs low for errors of 2 ps and less, and at ff for exactly zero only, so the charge step at zero is measured from the 10 ps points.

## What failed and how it was fixed

Our first exclusion stage was a Seitz mutual-exclusion pair after the seen nodes, with a filter whose transistors take their source from the other grant. In quick runs of the detector alone (schematic, tt, ideal 100 ps input ramps, 30 fF on each output) it gave no UP pulse at 10 ps and only a runt at 20 ps. The filter output was charged from the weak opposite grant node, and the pair resolved only after the reset had arrived. The high pfet_01v8 threshold makes this worse (a pfet with w = 4 um and l = 1 um needs about 1.26 V of gate drive for 10 uA), because the cross-coupled pfets turn on only once a grant node is well below mid-supply.

We moved the exclusion into the latch itself (the NAND latch of grant nodes above) and sized its stack at 4 um, so that a 10 ps error resolves before the reset. The grant pull-up was left at 1.5 um, because a faster release cuts the pulse at 10 ps before the latch has decided. In the same quick runs the 10 ps pulse is then 201 ps wide and fully high.

## Open item

The minimum pulse width tr is about 200 ps, against a target of about 100 ps. Making the reset faster brings tr down to about 120 ps, but then the latch no longer resolves a 10 ps error and the charge at 10 ps collapses. A faster exclusion latch (for example one with a cross-coupled nfet pair that regenerates before the grant nodes fall below a pfet threshold) is the way to close this. Until then te0 and the spur estimate should be checked against the measured tr, because the plan assumes te0 of at least 0.2 tr.
