# Bias: no headroom for a self-biased Vgs/R loop

## What failed

The first CTAT source was the usual self-biased loop: an nfet whose Vgs sits across a resistor, a second nfet as a follower from its drain, and a pfet mirror returning the resistor current. In the development deck for the bias (tt, -40 to 125 C) the follower had almost no drain-source voltage. Its source sat at 0.63 V and its drain, the pfet diode, at 0.65 V. The loop therefore saturated and gave 0.4 uA at -40 C against 6.5 uA at 35 C.

## Cause

The follower's drain is a pfet diode at vdd minus about 1.15 V, and its source is one nfet Vgs (0.55 to 0.75 V) above ground. At 1.71 V that leaves nothing for the follower, and a wide device in weak inversion does not gain enough.

## Fix

We take Vgs/R from a wide nfet diode fed by a copy of the beta current, with the resistor in parallel. A second copy of the beta current, less an 8/10 copy of the diode current, leaves 0.2 of the beta current plus 0.8 of Vgs/R in an nfet diode. Every device in this path works from an nfet diode and a pfet source, which needs about 0.7 V less. The bias first-cut note gives the resulting vbt figures.
