# Closed-loop logic bench

The logic bench closes the loops of scofab_ctrl around the real-number models of the analog blocks, so that the search, slope count, trim, acquisition, lock detection and standby act on a ring, divider, detector and pump rather than on a stimulus. The testbench is rtl/tb/scofab_ctrl_loop_tb.sv. It holds scofab_ctrl with its bus, and the bias, detector and pump (with Rp ∥ C2 on vprop), sampler, DAC, ring and divider models wired as scofab_pll wires the blocks. The logic runs on the reference, which also feeds the detector and sampler, and the logic's pins drive the blocks directly.

The model's parameters come from a header of defines that scofab/calibration.py writes from a fit, the same object that the model bench's fitting returns. The logic bench uses the plan's nominal figures (calibration.NOMINAL, below). Each case is one run of one build, chosen by plusargs, and the cases run one after another on one core.

| parameter | nominal |
|---|---|
| DAC | 80, 100 and 120 µA at codes 0, 512 and 1023 |
| ring | 1.3 GHz in band 0 at 100 µA, f ∝ I^1.2, 22% more capacitance a band |
| transconductor | 33.6 µA/V, so Kvp is 425 MHz/V at 1 GHz (band 1, code 377) |
| pump | 62.4 µA at trim 0 and 3.9 µA a trim step |
| filter | Rp 4 kΩ, C2 4 pF |
| detector and sampler | tr 100 ps, te0 35 ps, counter retiming 200 ps |
| Ktrim | 4672, the logic's own value |

With these figures the middle halves of the bands run from 451 to 1458 MHz, and 600 and 1000 MHz each lie inside two of them.

## Stimulus

- The reference rises every 20 ns with 2 ps rms of seeded white jitter on each edge. A phase jump moves every later edge.
- The ring's phase walks by 3 ps rms a reference cycle, from a seeded white error of the ring current drawn once a cycle. At g = 0.2 this leaves 5 ps rms of phase error, the ring's share of the jitter budget. The plusargs jitter_fs, ring_jitter_fs and seed set both noises.
- A ring current error (a scale on the DAC current into the ring) stands for a process, supply or temperature shift that the calibration did not see. The cases give it as the change of the ring's frequency.
- The bias enable is tied high, as it is inside scofab_pll, because the bias must stay up in standby.

## Checks in every case

Each failed check prints one line that starts with FAIL, and every `$error` of a model counts as one failure as well.

| check | how |
|---|---|
| fb period | N ring cycles between fb edges, read at the ring edge that raised fb |
| detector | UP and DN never high together (testbench and pump model) |
| DAC | code within 0 to 1023 (testbench and DAC model) |
| pins | lock only in the locked state, the failure flag only in the failed state, the pump off outside acquire, locked and wake |
| false lock | lock declared only within 1 ns of phase error, and while it is held, every phase error within 1 ns and every 64-cycle window of the testbench's own count reading 64 fb edges |
| hold | after each lock, 300 cycles within 100 ps of the reference |
| lock rule | no window counted with the pump on and fb more than 1 ns off lock both matches and meets the rule's count of sign changes |

The false-lock checks pause for 400 cycles after a disturbance that the testbench itself makes, because a loss of lock takes two count windows to be seen.

## Cases

| case | stimulus | expected |
|---|---|---|
| cold start | reset at N = 12, 16 and 20 | lock with the code in 256 to 767, one search, no move, slope count within 3 of the ring model's and trim within 1 of the rule's |
| slipping start | ring moved 20% slow, 20% fast and 15% slow as acquisition starts (N = 16) | fb slips in at least two windows, lock in a middle half within 20,000 cycles, no false lock |
| wrong preset band | locked at N = 20, standby, ring 25% slow, wake | one move to the next faster band with a new slope count and trim, no search, lock in a middle half |
| failed calibration | ring 0.6 times slower at N = 20, and 1.6 times faster at N = 12 | the failed state in band 0 and in band 7, the status flag set, the pump off, lock never claimed |
| refused N | locked at N = 20, writes of 11 and 21, then 16 | error flag, N still reads 20, p and s unchanged, lock held without a search, then the flag cleared and a lock at N = 16 |
| loss of lock | locked at N = 20, a reference phase jump of half a period, then ring steps of 30% fast and 30% slow | the jump costs no search or move and the phase returns within 100 ps in 200 cycles, the steps lose lock and relock in a middle half without a search |
| one ring slope | for N = 12 to 20, the ring scaled so that band 3 sits on 50·N MHz at code 512 | band 3 chosen every time and one trim code over N (within one code) |
| standby | locked at N = 20, standby for 500 cycles with the ring 2% fast, wake | ring stopped, divider held, pump off, band, code, gear, trim and bias held through standby, lock after the wake with no search, slope or move |
| slipping wake | locked at N = 20, standby, ring 12% fast or 12% slow, wake with the pump on | at least one slipped window, lock in a middle half without a search, no false lock |
| quiet lock | cold start at N = 12, 16 and 20, then 200 windows at the finest gear | at least 90% of the windows meet the lock rule, never three running fall short |

## Results

`signoff sim signoff/scofab.toml logic --out build/logic` with the code of this note's commit (Ktrim 4672, RTL in Icarus 13 around the models at the nominal figures with both noises, one core) printed `reset_unknowns = 0` and `failures = 0`. The run took 52.9 s wall and 52.0 s CPU, and the longest case (quiet lock at N = 16) about 10 s.

| case | result |
|---|---|
| cold start, N = 12 | lock in band 5 at code 442, trim 21, slope 126, 2032 cycles |
| cold start, N = 16 | lock in band 3 at code 554, trim 23, slope 120, 2064 cycles |
| cold start, N = 20 | lock in band 1 at code 376, trim 20, slope 131, 2231 cycles |
| start 20% slow | lock in band 2 at code 734 after one move, 2256 cycles |
| start 20% fast | lock in band 4 at code 432 after one move, 2267 cycles |
| start 15% slow | lock in band 2 at code 598 after one move, 2464 cycles |
| wrong preset band | lock in band 0 at code 561 after one move, trim 23, 2071 cycles |
| ring too slow | failed in band 0 at code 1023 after 2245 cycles |
| ring too fast | failed in band 7 at code 0 after 2244 cycles |
| refused N | flag, N kept and lock held, then lock at N = 16 |
| phase jump | lock held, phase within 100 ps after 12 cycles |
| ring step 30% fast | loss of lock after 132 cycles, lock in band 3 at code 471 after two moves, 3828 cycles |
| ring step 30% slow | loss of lock after 132 cycles, lock in band 0 at code 715 after one move, 2425 cycles |
| one ring slope | band 3, slope 123 or 124 and trim 22 at every N |
| standby | every code held, lock 199 cycles after the wake, code 376 to 337 |
| wake 12% fast | lock in band 2 at code 485 after one move, 1836 cycles |
| wake 12% slow | lock in band 1 at code 649 with no move, 1371 cycles |
| quiet lock, N = 12, 16, 20 | at fewest 7, 9 and 11 sign changes, 1, 0 and 0 of 200 windows below 8, none running |

The largest phase error over the 300 cycles after each lock was 47 to 54 ps. With Ktrim at 4096 (commit 869a225) the trims were 4 to 5 codes lower, and the cases locked in the same bands at codes within 1 of these. Before the fix of the acquisition limit cycle the start 15% slow, the wrong preset band and the 30% slow step failed (`failures = 7`, see "Acquisition limit cycle after the frequency aid").

## Planted fault

tests/faults/logic-trim-ratio.patch takes N into the trim rule again. It still applies to this note's commit (`git apply --check` on a copy made by `git archive`). On the patched copy `signoff sim signoff/scofab.toml logic --out build/logic` printed `failures = 11` (48.2 s wall, 46.4 s CPU). The one-slope case gave trim codes 7 to 20 for N = 12 to 19 against 22, and the cold starts at N = 12 and 16 gave trims 6 and 15 against 21 and 23. Every other case still locked.

## Cold-start figure of the model bench

calibration.search_misses runs the nine cold starts from reset, N = 12 to 20, with the models at a corner's fit, and counts those that do not lock with the code in 256 to 767. The model bench prints the count as search_misses (row calibration).

`signoff sim signoff/scofab.toml model --corner tt --out build/model` on commit 869a225 (block fits on the schematic, model loop in Icarus, pinned to one core) printed `search_misses = 0`. Every N locked in a middle half, in bands 5 to 1 at codes 388 to 652, in 1963 to 2485 cycles. The whole model bench took 12 min 40 s wall and 12 min 7 s CPU.

`signoff sim signoff/scofab.toml model --corner ss --out build/model-ss` on commit 7c760c0 (same kind of run, one core) stopped after the cold starts, in the bandwidth sweep of the model loop, with "the gains do not fall through -3 dB inside the frequencies given", so it printed no figure. The nine cold starts had all locked in a middle half before that, in bands 4 to 1 at codes 369 to 698, in 1899 to 2527 cycles, with every check of the testbench passed. The run took 8 min 30 s wall and 8 min 23 s CPU. The bandwidth sweep does not use the sequencer or the lock detector.

`signoff sim signoff/scofab.toml model --corner ff --out build/model-ff` on the same commit printed `search_misses = 0`. Every N locked in a middle half, in bands 7 to 2 at codes 364 to 592, in 2000 to 3172 cycles. It took 22 min 0 s wall and 21 min 38 s CPU on one core shared by two ngspice processes, of which the fits took 1051 s.

With the release-two ring the CI run on a clean clone (commit 0d519db) gave `search_misses` of 2 at tt, 2 at ss and 5 at ff. The testbench's ring model was built without the fitted shunt, the part of the DAC current that does not reach the ring's mirror (48 µA at tt, 61 µA at ss, 58 µA at ff), so the ring ran 1.57 to 1.78 times faster than the fitted one. Band 7 then spanned 595 to 820 MHz over all codes at tt, 606 to 771 MHz at ss and 765 to 1018 MHz at ff. The search chose band 7 for the low ratios, acquisition drove the code out of the middle half or to the rail, and the move found no slower band, so the sequencer failed:

| corner | N | code when the calibration failed (band 7) |
|---|---|---|
| tt | 12, 13 | 17, 239 |
| ss | 12, 13 | 0, 254 |
| ff | 12 to 16 | 0, 0, 0, 0, 132 |

The search and the sequencer were right, and only the testbench was at fault. The ring now takes the shunt, as the model bench's harness always did, and so do the testbench's own ring law for the expected slope and its current scale for the one-slope case. The shunt is zero in the nominal figures, so the logic bench is unchanged.

With the shunt in place, the cold start at tt and N = 20 failed one check, where fb lost an edge as the search went from band 7 to band 1. The divider model let fb fall half a period after it rose, timed at the rate of the rise, and the ring more than doubled its speed in between, so the next rise came while fb was still high. fb now falls two ring cycles after it rises.

The model bench at the three corners (`signoff sim signoff/scofab.toml model --corner C --out build/model-C`, with the code of this note's commit, whose fits match the CI run's) then printed `search_misses = 0` at every corner. Every N locked in a middle half, in bands 4 to 1 at codes 351 to 664 at tt, bands 3 to 1 at codes 393 to 676 at ss, and bands 6 to 3 at codes 416 to 657 at ff.

One check of those cold starts still fails, at ff and N = 16. The first window counted after the pump came back began 1.38 ns off, at the end of the pull-in, and met the lock rule with 9 sign changes once the integral path had taken out the last count of frequency error. The lock detector's statistics are cleared until the pull-in ends, so it could not take that window, and lock was declared one window later with at most 66 ps of error. The testbench's check does not model that clearing. With Ktrim at 4096 the same start passed every check. search_misses counts only the lock code, so the row does not see this failure, which stays open for the owner of the lock rule.

With the rule of 16 sign changes and the reference's noise alone, the tt bench had printed `search_misses = 1`. At N = 16 the loop settled in band 3 at code 566 within 70 ps of the reference, but the sampler changed sign only 10 to 15 times a window, and lock was never declared in 12,000 cycles (see "Lock rule margin").

## Other findings

- The divider model takes its reset and the ring's start from one logic edge in either order. When it takes the reset first it counts from the time of the last ring update it has seen, which holds fb off for as long as the ring was stopped. The testbench releases the divider's reset 1 ps after the logic's edge. The divider model should advance its own phase before it reads a released reset.
- Under the rule of 16 sign changes and without reference jitter (`+jitter_fs=0`), the wake of the standby case held the phase within 40 ps at code 337 but did not declare lock. At gear 2⁻¹¹ the noiseless loop gave about 10 sampler sign changes a window against the lock rule's 16, so acquisition timed out, moved a band and locked at code 690 after 5601 cycles. With 1, 2 and 3 ps rms the wake locked in 199, 263 and 199 cycles. The rule is now 8 sign changes, and the ring's noise is carried as well (see "Lock rule margin").
- A ring step that the proportional path can hold (below about 20%) does not lose lock, because loss of lock is judged by the count alone. A 15% step left lock claimed with 6.0 ns of static phase error, which the finest gear would take milliseconds to remove. Service drifts are far slower, so the bench does not check this, but it bears on the relock row.
- A phase jump of half a period never loses lock, because loss of lock needs two missed windows. The loss-of-lock case therefore uses ring steps large enough to slip.
