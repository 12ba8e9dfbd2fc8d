# Acquisition limit cycle after the frequency aid

The closed-loop logic bench (`signoff sim signoff/scofab.toml logic --corner tt --out build/logic`, RTL in Icarus around the real-number models at the plan's nominal figures) fails three of its cases on the present logic. Each one starts acquisition with the ring 15% or more off its target:

| case | what happens |
|---|---|
| start 15% slow at N = 16 | no lock in 20,000 cycles, two moves to slower bands (3, 4, 5) |
| wake after standby with the ring 25% slow | no lock in 20,000 cycles, no move |
| ring step of 30% slow while locked at N = 20 | loss of lock, then two moves and the failed state |

Starts 20% slow and 20% fast at N = 16 and a 30% fast step lock, but only after an acquisition time-out, and the move that follows goes the right way by chance. A ring too slow for band 0 reaches the failed state by a time-out after 17,531 cycles instead of at its rail.

## Cause

The count that drives the aid is taken with the pump on. The proportional path pulls fb towards the reference, so a ring that is 15% slow reads 63 counts instead of about 54, and the aid moves the code by 32 LSB where about 370 are needed. The next window then matches, because the detector holds the rest of the error (about 13%) with fb lagging the reference by about 15 ns and vprop 0.35 to 0.45 V above vcm. The detector's range is a whole period, but the sampler's is half of one. With fb 15 ns late the reference is already low when fb rises, so the sampler reads early. With the count matched the integral path follows the sampler at gear 2⁰ and walks the code the wrong way, about 1 LSB a cycle, until fb slips and the aid starts again. The bench's trace shows the code cycling between 416 and 544 with a period of about 390 cycles (start 15% slow, band 3).

The loop holds without a slip any error up to about ωc·Tref/2 (10%) with the sampler on the right side, and up to about twice that with the sampler on the wrong side. Any open-loop error left above 10% when a window first matches therefore sets up the cycle. After the acquisition time-out the move direction follows the last count, which has matched, so the loop moves to a slower band even when the ring is slow.

## Fix

We propose that the pump stays off from a missed window until a window matches again, so that the counts that drive the aid are those of the open ring. One DAC LSB is then 1/32 of a count as the aid assumes, and when the pump comes back the error is below one count (1.6%), well inside the sampler's side of the detector's range.

We tried this on a copy of the logic (a flag in scofab_seq set by the start of an aided run, cleared by a matched window, and pump_off held while it is set in acquire and wake). The logic bench then printed `failures = 0` in 22 s, and `failures = 10` with the planted trim fault applied as well. The three failing cases locked after one move in 2193, 1775 and 2793 cycles, the 20% starts locked in 2155 and 2922 cycles with no time-out, and the ring too slow for band 0 failed at its rail after 2654 cycles. The control testbench scofab_ctrl_tb checks the old pump rule, so it fails on that copy until its monitor follows the new one. The change is a design change of the sequencer, so it is left to the logic and its review. The direction of a move after a time-out whose last window matched should also follow the code, as it does for a code that settles outside its middle half.

The three failing cases stay in the logic bench, and tests/test_logic_bench.py lists them as expected failures until the logic is fixed.
