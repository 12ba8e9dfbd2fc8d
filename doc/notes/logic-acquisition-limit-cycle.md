# Acquisition limit cycle after the frequency aid

The closed-loop logic bench (`signoff sim signoff/scofab.toml logic --corner tt --out build/logic`, RTL in Icarus around the real-number models at the plan's nominal figures) failed three of its cases on the logic of commit 6526c8f, with `failures = 7`. Each one started acquisition with the ring 15% or more off its target:

| case | what happened |
|---|---|
| start 15% slow at N = 16 | no lock in 20,000 cycles, two moves to slower bands (3, 4, 5) |
| wake after standby with the ring 25% slow | no lock in 20,000 cycles, no move |
| ring step of 30% slow while locked at N = 20 | loss of lock, then two moves and the failed state |

Starts 20% slow and 20% fast at N = 16 and a 30% fast step locked, but only after an acquisition time-out, and the move that followed went the right way by chance. A ring too slow for band 0 reached the failed state by a time-out after 17,531 cycles instead of at its rail.

## Cause

The count that drove the aid was taken with the pump on. The proportional path pulls fb towards the reference, so a ring that is 15% slow read 63 counts instead of about 54, and the aid moved the code by 32 LSB where about 370 were needed. The next window then matched, because the detector held the rest of the error (about 13%) with fb lagging the reference by about 15 ns and vprop 0.35 to 0.45 V above vcm. The detector's range is a whole period, but the sampler's is half of one. With fb 15 ns late the reference is already low when fb rises, so the sampler read early. With the count matched the integral path followed the sampler at gear 2⁰ and walked the code the wrong way, about 1 LSB a cycle, until fb slipped and the aid started again. The bench's trace showed the code cycling between 416 and 544 with a period of about 390 cycles (start 15% slow, band 3).

The loop holds without a slip any error up to about ωc·Tref/2 (10%) with the sampler on the right side, and up to about twice that with the sampler on the wrong side. Any open-loop error left above 10% when a window first matched therefore set up the cycle. The band search leaves up to half a band step (about 11%) at code 512, so a cold start could fall into it as well.

After the acquisition time-out the move direction followed the last count, which had matched and so read "not slow", and the loop moved to a slower band even when the ring was slow.

## Fix

The sequencer now counts the open ring whenever the aid acts, and gives the phase time to pull in before a count with the pump on:

- Acquisition after a search starts with the pump off, and any missed window in acquire or wake turns it off. It stays off until a window matches. One DAC LSB of the open ring is then about 1/32 count, as the aid assumes, and vprop rests at vcm through Rp.
- A window that matches with the pump off leaves at most one count of error (1.6%). The proportional path holds that with fb about 1.6 ns from the reference, well inside the sampler's half period.
- When the pump comes back, fb can sit anywhere in the period, and the detector may take a whole period to pull it in. For 32 cycles the counter stays closed and the integral path is held. At g = 0.2 a 20 ns error falls below 20 ps in that time. The next window is counted with the pump on, and only after it has matched does the sampler drive the code from gear 2⁰.
- The lock detector is cleared while the pump is off and during the pull-in. With the open ring beating slowly against the reference, noise at a sampler crossing could otherwise give a matched window with enough sign changes.
- A time-out moves the band the way of the last missed window in that acquisition (fb slow moves to the faster band), and by the code when no window missed (a code of 512 or more moves to the faster band), as for a code that settles outside its middle half.
- Loss of lock in the locked state is unchanged. The pump stays on through a single missed window, and the acquisition that follows two misses starts with the pump off.
- The wake keeps the pump on from two cycles after the release, because the held code is normally within 1% and the relock depends on the proportional path. A slip at wake gives a missed window, and the rules above take over.

The control testbench scofab_ctrl_tb checks the pump against the same rule, and checks that a cold start and a wake 8% off count at least one window with the pump off.

## Results

`signoff sim signoff/scofab.toml logic --corner tt --out build/logic` on commit bf1b0b5 printed `reset_unknowns = 0` and `failures = 0` (RTL in Icarus around the models at the nominal figures, 20.7 s wall, 19.8 s CPU).

| case | before | after |
|---|---|---|
| cold start, N = 12, 16, 20 | lock in 1926, 1862, 1992 cycles | lock in 2096, 2128, 2295 cycles, same bands and codes |
| start 20% slow | lock after a time-out and one move, 7665 cycles | lock after one move, 2357 cycles |
| start 20% fast | lock after a time-out and one move, 7441 cycles | lock after one move, 2395 cycles |
| start 15% slow | no lock | lock in band 2 at code 598 after one move, 2464 cycles |
| wrong preset band | no lock | lock in band 0 at code 562 after one move, 2303 cycles |
| ring too slow | failed by time-out after 17,531 cycles | failed at code 1023 after 2245 cycles |
| ring step 30% fast | lock after two moves, 9066 cycles | lock after two moves, 3957 cycles |
| ring step 30% slow | failed after two moves | lock in band 0 at code 716 after one move, 3030 cycles |
| standby | lock 263 cycles after the wake | lock 199 cycles after the wake |

The cold starts take about 200 cycles (4 µs) longer, for the window counted with the pump off and the pull-in.

With the planted fault tests/faults/logic-trim-ratio.patch applied to a copy of the same commit (`git archive`, `patch -p1`), the same command printed `failures = 10` (25.5 s wall, 25.0 s CPU). The one-slope case gave trims 4 to 14 for N = 12 to 18 against 17, and the cold starts at N = 12 and 16 gave trims 4 and 11 against 16 and 18.
