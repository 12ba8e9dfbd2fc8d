# The first fb edge after a wake

## What failed

The model bench met relock (1.55, 1.55 and 1.77 µs at tt, ss and ff) with models that did not wake as the transistors do. The divider model raised fb on the N-th ring edge after its release and the ring model restarted at once, so the model's first fb edge came 20 ns after the release, behind a reference edge. scofab_counter's reset leaves its count at 1, so the first ring edge after the release raises fb, and the transistor ring's first edge comes 6.9, 9.2 and 6.9 ns after en at tt, ss and ff. With both models following the transistors (commit 159485c), the model bench read relock 10.75, 50 and 50 µs at tt, ss and ff, 50 µs being the whole watch (`signoff sim signoff/scofab.toml model --corner tt,ss,ff` at 159485c).

## Cause

Through standby the reference keeps running into the detector while fb is held low, so the detector's reference latch stays set with the pump off. The first fb edge after the wake only ends that stale pulse. The sequencer released the ring and the divider on a falling edge, and the restart put the first fb edge a nanosecond or two ahead of the next reference rising edge. That reference edge then started a pulse nearly a period long, and every later fb edge paired with the reference edge a period before its own, so the proportional path drove the ring the wrong way until the loop slipped a cycle.

The whole scofab_pll on transistors showed it at tt (development deck: band 2, code 656, trim 20, reference from a 50 Ω source with 100 ps edges, started at the operating point with en low and rst and off high, spine load on clk_out). With en and rst released 0.3 ns after a falling edge of ref and off 2 cycles later, fb first rose 2.2 ns ahead of the next reference edge, and the detector gave UP pulses of 17.9, 17.7 and 23.2 ns.

## Fix

scofab_seq still stops the ring and resets the divider on the falling edge, but releases the divider on the next rising edge of the reference. The first fb edge then comes after that reference edge, so it ends the stale pulse of its own reference edge and every later fb edge pairs with its own. This fix released the ring together with the divider, which put the first fb edge 7.7 to 11.7 ns behind the reference edge. The ring now starts half a period ahead, on the falling edge, which brings the first fb edge to within about 2 ns of the rising edge (note on the first count window after a wake). The pump returns on the falling edge two cycles after the ring's release.

On the same transistor deck with the release 0.3 ns after a rising edge, fb first rose 7.77, 9.97 and 7.66 ns after the reference edge at tt, ss and ff, every fb period held 20 ring edges, and the detector gave only UP pulses, shrinking after the pump returned (7.7, 13.5, 11.7, 9.6 and 7.7 ns at tt). When off falls, idac dips by about 80 mV at tt and one ring period stretches to 2.1 to 3.5 ns at the three corners, so fb comes about 6 ns later in that period, whichever edge releases the ring. A capacitor on vbcp now removes this dip (note on the first count window after a wake).

## Results

Model bench, schematic, wakes at every N from 12 to 20 after a 20 °C drift inward (both ways at tt), `signoff sim signoff/scofab.toml model --corner tt,ss,ff`. The CI run on a clean clone at 789af10 gave the second line's figures exactly.

| relock (µs) | tt | ss | ff |
|---|---|---|---|
| models as the transistors, release on the falling edge (159485c) | 10.21 to 10.75 | 1.51 to 50 | 5.77 to 50 |
| release on the rising edge | 1.48 to 1.54, and 36.48 at N = 20 to 47 °C | 1.50 to 1.56, and 34.44 to 50 at N = 14, 15, 17 and 18 | 1.70 to 1.76 |
| release on the rising edge, ring walk as stated | 1.50 to 1.56 | 1.46 to 1.74 | 1.70 to 1.92 |

On the second line the locked loop fell into the limit cycle across the detector's step after five wakes, with the largest error of each 64-cycle window at 52 to 103 ps. Three of the four at ss (N = 14, 15 and 18) missed before the fix as well, so they did not come from the pairing. Those runs walked the ring's phase by 2.3 to 4.4 times the testbench's stated 3 ps a cycle. With the walk as stated (third line, `signoff sim signoff/scofab.toml model --corner C` after the testbench's fix) every wake relocks within 1.92 µs (note on the ring's phase walk).
