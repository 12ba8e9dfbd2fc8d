# Plan changes for release two

Release one was built to the plan in "SCOFAB architecture", and its review found three places where the plan itself must change: the band plan, the detector's exclusion latch, and the sequencer that release two adds. This note gives the changed plan for those three. Everything else stays as the architecture describes it. The changes were reviewed before they were designed, the findings (R3-1 to R3-16) are in the table of the design review document, and the plan below carries their fixes.

## Band plan

Release one's ring covers its middle halves from 455 to 1347 MHz at tt, but the corners and crossings move the whole curve by more than the plan's ±20%. At ff, 1.71 V and 125 °C the lowest middle half starts at 651 MHz (1.43 times its tt value), and at ss, 1.71 V and −40 °C the highest middle half ends at 1055 MHz (0.78 times). The spread between these two crossings is therefore 1.83, not 1.5.

We keep the 3-bit band code that the specification names and widen each band instead. A binary bank cannot step the centres geometrically (R3-4), so the ring decodes the code into seven thermometer lines, each switching a graded MIM capacitor, which steps the centres by about 17% at every corner.

- Each band spans about ±25% around its centre over the DAC's codes, so its middle half (codes 256 to 767) spans about ±12.5%. The span is set by the share of the ring's current that the DAC moves. Release one takes three 10 µA constant-gm units off a 100 µA DAC current. Release two takes more, or widens the DAC's own span, whichever keeps the DAC's matching.
- The step between band centres grows to at most 22%, so adjacent middle halves overlap by at least 2% of their frequency at every corner.
- At tt the middle halves must reach from at most 400 MHz to at least 1450 MHz. 600 and 1000 MHz must each lie inside a middle half, at least 3% from its ends, at tt, ss, ff and every crossing of the specification's ranges.
- The ring's frequency must settle within 0.3% of its final value within 10 ns of a DAC step at every corner and crossing, because the integral path's latency in the model assumes no pole slower than that between the code and the frequency.

What follows from the wider bands:

| quantity | release one | release two |
|---|---|---|
| fLSB at 1 GHz | 0.35 MHz | about 0.5 MHz |
| quantisation wander after the ΣΔ, (fLSB/f)·Tref | 7 ps peak to peak | 10 ps peak to peak |
| integral gain Ki at the finest gear | 6.8·10¹² /s² | about 9.7·10¹² /s² |
| ωc/ωz | ≥ 14 | ≥ 10 |
| ζ | ≥ 1.9 | ≥ 1.6 |

The jitter budget's DAC quantisation line grows from 2.3 to about 3.3 ps rms, and the total from 6.3 to about 6.7 ps rms.

## Detector exclusion latch

The release-one detector's grant nodes form a NAND latch whose pull-ups are pfets. They act only once a grant node has fallen a pfet threshold (about 1 V at ss), so the reset must wait for the latch and tr is 169 to 220 ps over corners. We add a cross-coupled nfet pair between the two grant nodes, below the existing stacks. It regenerates as soon as one grant node starts to fall, and it hands the decision to the pfet latch, which holds it.

- tr must be at most 130 ps at every corner, and 100 ps at tt is the aim.
- te0 stays within 20 to 55 ps at every corner and mismatch sample, and it must also be at least 0.2·tr at every corner, so that the loop's noise does not reach the detector's step. te0 is set near 0.3·tr (R3-2).
- The sampler's te0 skew is still built from copies of the detector's reset gates, and it follows the new reset path gate for gate.
- The charge per cycle in lock becomes Icp·(te0 + tr), about 120 µA · (35 + 100) ps = 16 fC at tt, against 35 fC in release one. The reference spur estimate drops by about 7 dB with it.
- No phase error from 0 to 1 ns either way may leave UP and DN past the pump's switch threshold together.

## Sequencer

The logic runs on the buffered reference at 50 MHz. The frequency counter counts fb edges over a window of 64 reference cycles (1.28 µs) and compares them with 64. fb is already divided by N, so a matched window holds 64 fb edges at every N, which is 64·N ring periods (R3-9). The slope is counted over 512 cycles at each code, because one window of 64 leaves the trim uncertain by more than 10% (R3-10). Every flop, the counter's synchroniser included, takes the reference's falling edge, 10 ns from the fb edges in lock (R3-11). The states are listed below in the order of a cold start.

| state | pump | ring and divider | integral path | leaves for |
|---|---|---|---|---|
| reset | off | running, divider in reset | code 512, gear 2⁰ | bias wait, one cycle after reset is released |
| bias wait | off | running | held | search, after 64 cycles |
| search | off, vprop at vcm | running | code 512 | slope, after counting every band once and choosing the one whose count is nearest 64 by ratio |
| slope | off, vprop at vcm | running | code 256, then 768 | trim, after both counts |
| trim | off | running | code 512 | acquire, one cycle after the Icp code is set from the slope |
| acquire | off while the count misses, then on | running | frequency aided at gear 2⁰ on the open ring's count, then, after a pull-in of 32 cycles with the pump on, bang-bang with the gear halving at each sign change | locked, or move |
| locked | on | running | bang-bang at the gear reached | acquire on loss of lock, standby on request |
| move | off | running | code 512 | slope, with the band one step towards the rail that the code reached |
| failed | off | running | held | reset only |
| standby | off | ring stopped, divider in reset | band, code, gear and trim held | wake on request |
| wake | on two cycles after the release (R3-12) | ring and divider released together on a reference edge | bang-bang from gear 2⁰; the aid acts only on a missed count | acquire |

- Each band and code change is followed by 4 reference cycles of settling before its count window opens, which covers the ring's 10 ns settling above with margin.
- Acquire leaves for move when the code settles outside 256 to 767 (within ±8 LSB for a window), or when 64 windows pass without lock, in which case the move follows the last count error. Move is allowed twice after a search, and a move past band 0 or band 7 fails at once (R3-15). A third request enters failed and raises the calibration failure flag, and lock is never claimed from there.
- The counter's frequency aid runs with the pump off, because with the pump on the proportional path hides most of the error and the loop limit-cycles against the sampler.
- An accepted write of N sends the sequencer to search and clears the move count (R3-14). Bands are compared with the target by ratio, not by difference (R3-16).
- Every move repeats the slope count and the trim before acquiring, because the slope and so Kvp·Icp·Rp / N change with the band.
- Lock is declared after 64 cycles with the count matched, at least 8 sign changes of the sampler and the code within ±8 LSB. With the budget's few ps of noise a locked loop gives about 16 sign changes a window on average, so 16 would reject half the windows of a locked loop. Loss of lock is two count misses running or the code reaching a rail.
- From wake, a code that reaches a rail sends the sequencer to move and then to the usual slope, trim and acquire.
- The sequence of a cold start takes about 64 + 8·68 + 2·518 + 1 cycles before acquisition, about 33 µs.
