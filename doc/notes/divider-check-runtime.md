# Run time of the divider check

## What failed

The divider check in the vco bench ran one deck a ratio, and each deck started the bias, DAC and ring from scratch. At tt the three decks took 13 minutes of one core (vco bench, tt, build/sim-vco, schematic). That is about 14 minutes a corner against roughly 3 minutes that CI can give the check.

## Cause

- Every ratio paid for its own start of the ring (10 ns before release).
- Each window was sized for 6N ring periods plus 15%, while 5N plus a few periods are enough for 5 fb periods.
- The deck kept every node voltage and evaluated every device at every iteration.

## Fix

- One run now checks 12, 13 and 20 in turn, with reset held for 1.5 ns between ratios while the p and s lines move (see the divider design note).
- Each window lasts (5N + 6) ring periods plus 10%, and the first release comes at 6 ns. At tt and ss the ring is then within 10% of its settled frequency.
- The deck saved only v(ring), v(fb) and the divider supply current. Trap integration and 50 steps a ring period are kept.

## Results

| run | decks | time points | Newton iterations a point | CPU a point | one core |
|---|---|---|---|---|---|
| vco bench, tt (build/sim-vco), one deck a ratio | 3 | 19,726 | not recorded | about 40 ms | 13 min |
| development run at tt, one deck for 12, 13 and 20 | 1 | 15,631 | 4.0 | 34 ms | 9.0 min |

Both runs are schematic, with the real bias, DAC and ring at band 0, code 1023, vprop = vcm + 0.35 V, on a machine shared with other simulations. The single run counted every fb period right (12, 13 and 20, 5 fb periods each, 1566 to 1568 MHz, divider 0.61 to 0.62 mW).

The target of about 3 minutes a corner is not met. The cost is now set by the step count (about 270 ring periods at 55 steps) and by the time a point. We measured 13 to 25 ms a point in short development decks with the same circuit, so most of the gap is load on the machine, and the figure must be taken again on an idle core.

## Open points

- KLU (`.option klu`) cut the time a point by a quarter in a short tt deck. At ff, however, the operating point with KLU falls to gmin stepping and lands on a state that is not a DC solution (the bias enable inverter output at 0.79 V with its input at vdd, idac at 1.59 V). The ring then gives no edge until about 22 ns and runs at 1.3 GHz at 37 ns. With the default solver the same ff deck converges to the running state (vbn 0.78 V, vbp 0.58 V, vcm 0.89 V). The check therefore keeps the default solver. The slow ff settling in the vco bench may have the same cause.
- The ss and ff corners have not been run with the single-run check.

## Device bypass at ff

The first whole signoff run with the single-run check (clean clone, ff) stopped the vco bench: the N = 12 window held only 36 ring edges, with the ring at 933 MHz instead of about 1850 MHz. With `.option bypass=1` the operating point at ff keeps stale device currents, the bias restarts from a wrong state and the ring runs slowly for the first tens of nanoseconds, as the bias note on the fast-corner start describes for the vco deck. The same deck cut to 12 ns ran at 1896, 1840 and 1850 MHz over 2 to 6, 6 to 9 and 9 to 12 ns with bypass off, and gave no steady ring with it on (development runs of the ff divider deck, schematic). The check now runs with bypass off, which costs time on every corner.
