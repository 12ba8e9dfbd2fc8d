# Feedback divider

The feedback divider divides the ring's output by N = 2P + S, with the program count P = 6 to 10 and the swallow count S = 0 or 1, so that N covers 12 to 20. A TSPC 2/3 prescaler (scofab_prescaler) runs at the ring frequency. A static program and swallow counter (scofab_counter) runs on the prescaler output and sets the modulus. One output period takes P prescaler cycles, of which S divide by 3.

## Prescaler

The prescaler holds two true single-phase clock flip-flops, A and B, with the logic merged into their first stages:

- A' = NOR(A, B)
- B' = A AND mc

With mc low, B stays low and A toggles, so the prescaler divides by 2. With mc high, the state (A, B) steps through 00, 10, 01 and back to 00, so it divides by 3. In both modes A is high for exactly one ring period, and out is A through two inverters. Neither output stays high for two cycles, which avoids the usual TSPC glitch on a held 1.

Both flip-flops are clocked from an inverter on clk. This keeps the flip-flop clock load (about 15 um of gate) off the ring, and the flip-flops act on the falling edge of clk. The clocked pmos of each first stage sits next to the stage output (see the charge-sharing note).

While rst is high, the precharge node of each second stage is held high, its pull-down stack is opened, and A and B are pulled low. The outputs are therefore held low even with the clock stopped at either level.

| port | direction | function |
|---|---|---|
| clk | in | ring output |
| mc | in | divide by 3 while high, sampled one ring period after out rises |
| out | out | one rising edge every 2 or 3 clk periods, high for one clk period |
| rst | in | holds A, B and out low while high |
| vdd, vss | supply | |

## Counter

The counter is static CMOS with transmission-gate flip-flops and asynchronous reset. A 4-bit down counter steps from P to 1. At state 1 it loads P from p3..p0, and two more flip-flops take the same terminal count. One drives fb, which is therefore retimed by a flip-flop clocked by the prescaler output and is high for one prescaler period (2 or 3 ring periods). The other drives mc high for the first prescaler cycle of each output period when s is high. The inputs p0..p3, s and rst enter through the cell's own inverters.

The counter's flip-flops act on the falling edge of out. out falls at the ring edge where the prescaler has just sampled mc, so a new mc has two ring periods to settle before its next sample (see the modulus-control timing note). The mc delay from that ring edge is 0.35 to 0.38 ns at tt, 0.45 to 0.49 ns at ss and 0.28 to 0.30 ns at ff (development deck at 1 GHz, schematic).

Reset leaves the count at 1 with fb and mc low. The first falling edge of out after release loads P and raises fb, and every fb period after that holds N ring periods.

| port | direction | function |
|---|---|---|
| clk | in | prescaler out |
| p0..p3 | in | program count P (p3 is the MSB), 6 to 10 |
| s | in | swallow count S |
| mc | out | prescaler modulus control |
| fb | out | one rising edge every N ring periods, high for one prescaler period |
| rst | in | holds the counter with fb and mc low while high |
| vdd, vss | supply | |

## Divider check

scofab.divider.divider_misses(folder, includes, clock, ratios=(12, 13, 20), frequency=1.5e9, release=6e-9, periods=5, vdd=None, hold=1.5e-9) returns the number of ratios miscounted. One ngspice run checks every ratio in turn, so the ring, bias and DAC start once. The caller gives the model and cell includes and the clock lines, which must drive the net ring from the nets vdd and 0. scofab.divider.ring_clock() gives the real ring at its top frequency (bias, DAC at code 1023, ring at band 0 with vprop = vcm + 0.35 V, output buffer into the spine load), and the caller adds any start-up lines of the ring. scofab.divider.pulse_clock() gives a pulse source with 50 ps edges through two inverters.

The run is a sequence of windows, one a ratio:

- rst is high from the start and falls at release (100 ps edge, 1 kOhm source).
- The counter counts for (5N + 6) ring periods of the estimate, plus 10% for a slower ring.
- rst rises again, and 0.5 ns later the p and s lines move to the next ratio (PWL sources with 50 ps edges through 1 kOhm, into the counter's own input inverters).
- rst falls 1.5 ns after it rose, and the next window starts.

The rule is that every fb period in a window must last N ring periods within 0.25 of a period, over at least 5 fb periods. fb edges in the reset windows are not counted. Each fb rising edge is placed on the ring's edge index by interpolation, so a fixed delay from the ring to fb that lands on a ring edge can't move a count by one. Too few fb periods count as a miss. A window with fewer than 5N + 6 ring edges, a ring more than 10% faster than the estimate (50 steps a cycle would no longer hold), a run that fails or a file that can't be read stops the check with an error. The divider supply is separate (vsupply_divider), so each window also gives the divider power. The run writes divider.csv and a line a ratio on stderr.

The deck uses trap integration with a fixed step of 1/55 of the estimated ring period and saves only v(ring), v(fb) and the divider supply current. ngspice prints its rusage at the end of the log.

## Results

We ran the check with the real ring (ring_clock(), with the ring's own start-up line) at each corner. These are schematic runs of the check's own deck, one ratio a run.

| corner | ring frequency | ratios run | result | divider power |
|---|---|---|---|---|
| tt (1.8 V, 27 °C) | 1555 MHz | 12, 13, 20 | every fb period right | 0.60 to 0.62 mW |
| ss (1.71 V, 125 °C) | 1356 MHz | 13, 20 | every fb period right | 0.49 to 0.50 mW |
| ff (1.89 V, −40 °C) | 1853 MHz | 13 | every fb period right | 0.78 mW |

The check ran one deck a ratio at that time. The run time of the single-run check is in the run-time note.

For the margin we swept the clock frequency in a development deck, which is the check's own deck with pulse_clock() in place of the ring and reset released at 3 ns. Each entry is the highest frequency that counted right in steps of 0.2 GHz, and the next step up failed. At ff, ratios 12 and 13 were not tried above 3.6 GHz. All figures are from the schematic.

| corner | N = 12 | N = 13 | N = 20 | ring top frequency |
|---|---|---|---|---|
| tt | 2.6 GHz | 2.6 GHz | 2.6 GHz | 1.56 GHz |
| ss | 2.0 GHz | 2.0 GHz | 1.8 GHz | 1.36 GHz |
| ff | 3.6 GHz or more | 3.6 GHz or more | 3.4 GHz | 1.85 GHz |

Every lower frequency that was tried also counted right. This includes ratio 13 at 0.4 and 1.0 GHz at every corner, which covers the slow end of the ring and the dynamic nodes at 125 °C. Ratio 20 fails first at ss. It is the only one of the three whose count passes the borrow into the top bit (from 8 to 7). We did not trace the failing path further, because the divider still runs 30% above the ring's top frequency there.

The divider supply draws the following at a 1 GHz clock with N = 13 (same development deck), against 1.5 mW in the power budget:

| corner | power |
|---|---|
| tt | 0.39 mW |
| ss | 0.37 mW |
| ff | 0.42 mW |
