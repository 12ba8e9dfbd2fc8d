# Relock with the counter's measured retiming

## What failed

With the retiming delay fitted at the corner, the model bench at ss (`signoff sim signoff/scofab.toml model --corner ss --out build/model-ss`, model fitted to the schematic blocks) gave a relock time of 7.55 us for the wake at N = 20 from 125 to 105 C, against the specification's 5 us (row relock). The same wake gave 1.55 us when the model took the plan's 200 ps. At tt the fitted delay (995.6 ps) left relock at 1.65 us, and at ff (892.9 ps) it gave 1.89 us.

We first ran the same wake from the bench's own fit at ss, with its drift table, changing one parameter at a time (closed-loop testbench of the logic, case drift_wake):

| te0, offset (ps) | retiming (ps) | relock (us) |
|---|---|---|
| 46.12, -0.95 (fitted) | 1140.7 (fitted) | 7.55 |
| 46.12, -0.95 (fitted) | 200 | 1.49 |
| 35, 0 | 1140.7 (fitted) | 7.55 |
| 35, 0 | 200 | 1.51 |

The decision point has no effect, and every run ends locked at code 668 with no search.

## Cause

The ring and the divider are released on a falling reference edge, so N ring cycles and the retiming put the first fb edge about half a period from the reference. At ss it came 9.0 ns early. Through standby the detector has latched a reference edge, and it pairs that edge with the first fb edge. From then on it reads fb as 11 ns late and drives UP for most of each cycle, so fb gained a whole cycle within three edges (the error went from -9.6 ns to +8.8 ns) before the detector pulled it in by the 13th edge.

The wake's first count window was open through the slip and counted 65 edges. The sequencer took that as a frequency error, turned the pump off and stepped the code by 32 LSB for one count (676 to 644). The next window counted 63 and stepped it back, and the loop went through two more open-ring windows before it matched, locked and came within 100 ps at 7.55 us. With 200 ps the wake locked without an aided run, and we have not traced whether its first edges slipped. Whether a wake slips, and whether a window counts the slip, depends on where the first fb edge falls against the reference, so the fitted delay exposed a fault that the nominal one hid.

## Fix

A wake now starts the pull-in hold that acquisition already uses when the pump comes back: for 32 cycles from the release the counter stays closed and the integral path is held, and the lock detector's statistics are cleared. The slip, if any, is over before the first window opens, so that window matches and the sampler drives the code from gear 2⁰. The hold delays the first window of every wake by 32 cycles (0.64 us).

With the fits of the bench's runs before the fix, the same wakes gave 2.13 us at ss, 2.25 to 2.29 us for the cooling wakes at tt (0.43 us warming) and 2.53 us at ff, and every check passed. The logic bench passed every case with the change. Its three wakes take 32 cycles longer, as expected.

We also tried releasing the divider half a period after the ring, on the rising edge, so that the first fb edge lands just late of the reference. The wake at ss then came back in 1.49 us without a slip. At ff, where the ring wakes 1.06 % fast, the first edge came 0.24 ns early of the reference, the detector slipped a whole cycle and the wake took 5.73 us, and the logic bench's standby case failed its check that the divider is held on entry to standby. That change was dropped.

The model bench then gave relock_us = 2.31, 0.29 and 2.51 us at tt, ss and ff (`signoff sim signoff/scofab.toml model --corner C --out build/model-C`, model fitted to the schematic blocks), so the row is met at every corner. The detector's tr has since moved to 128, 155 and 121 ps, and with that ss fit the logic without the hold still gave 5.67 us for the same wake. The other figures of these runs are in "Temperature tracking and relock on the model".
