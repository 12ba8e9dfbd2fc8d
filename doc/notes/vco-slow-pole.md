# Slow pole between the DAC code and the ring

## What failed

At ss, 1.71 V and -40 C the ring's frequency kept moving for tens of nanoseconds after every DAC step, so the vco bench stopped with "frequency still moving" there. A development deck with the corner's models (band 3, code 512 to 768 and then to 256, 100 ns a setting, schematic) gave these period errors against the settled period:

| after the step | 512 to 768 | 768 to 256 |
|---|---|---|
| 2 ns | +9.1 % | -17.2 % |
| 10 ns | +4.4 % | -8.7 % |
| 30 ns | +0.7 % | -1.0 % |
| 60 ns | +0.1 % | 0.0 % |

The error fell with a time constant of about 10 ns, against the 10 ns in which the integral path expects the ring to settle within 0.3 %.

## Cause

We averaged the nodes between the code and the ring over each ring cycle in the same deck. idac reached its new level within 3 ns (0.769 to 0.775 V), and the DAC's own nodes (vgd, vcd and the switched sources) and the bias outputs (vbt, vbn, vbcp) moved by less than 1 mV. The mirror gate vn, however, followed idac slowly. It had covered half of the 6 mV step after about 10 ns and 87 % after 31 ns.

vn is fed from idac through the standby pass switch (xnpass), an nfet of w=1 l=0.15 with its gate at vdd. Its source and drain sit near 0.77 V, so at 1.71 V it has only about 0.94 V of gate drive, and with body effect at ss and -40 C its threshold lies near 0.8 V. The switch is then almost off, and with the 0.5 pF of mirror gates behind it, it forms the slow pole. The proportional path passes the same switch (vprop, the transconductor, the pcopy mirror, idac, vn), which explains the undershoot after a vprop step that made Kvp depend on the measuring window.

## Fix

The pass switch is now w=8 l=0.15. The same deck then gave:

| after the step | 512 to 768 | 768 to 256 |
|---|---|---|
| 2.1 ns | +8.1 % | -11.2 % (2.7 ns) |
| 5.2 ns | +1.1 % | -1.1 % (6.3 ns) |
| 6.7 ns | +0.18 % | -0.15 % (8.1 ns) |
| 8.2 ns | -0.02 % | +0.09 % (10.0 ns) |

In standby the wider switch still opens, and the clamp pulls vn to vss as before. The vco bench now prints settle_ns, the longest time from a DAC code step to the end of the last ring cycle that lies more than 0.3 % off the settled period, over every code step of the run. The vco design note gives it at each corner and the corner crossings note at each crossing.
