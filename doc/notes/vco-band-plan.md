# Ring band plan for release two

## What failed

Release one's ring met its range rows at tt, ss and ff but not at the crossings of the specification's ranges. At ff, 1.71 V and 125 C the lowest middle half started at 651 MHz, and at ss, 1.71 V and -40 C 1000 MHz lay only 55 MHz inside band 0's middle half (vco bench at those crossings, schematic). Its binary MIM bank stepped the band centres by 16.5 % at the top and by only 10 % at the bottom (1231 to 515 MHz at code 512, tt), and each band spanned about ±20 % over the codes.

## Cause

- A binary bank adds the same capacitance at every step, so its steps shrink towards the slow bands while its top step is the largest. Reaching 400 to 1450 MHz at tt with middle halves of ±12.5 % needs about 2.8 between the fastest and the slowest band centre, and a binary bank would then step 26 % at the top, more than a middle half can bridge at the corners.
- The ring current moved by only ±22 % over the codes, because the DAC's span (36 uA) was small against its 82 uA offset.

## Fix

We keep the 3-bit band code and the ports of scofab_vco, and change the bank, the ring's current input and the DAC.

- The band code is decoded inside the ring into seven thermometer lines. Band k closes lines 1 to k, and each line switches one graded MIM capacitor onto each of the six ring nodes through a series nfet. The capacitors grow from 6.4 to 11.1 fF, so that every band step is about 17 % (table below). The decoder is static CMOS on the existing input inverters and costs 36 transistors.
- The DAC unit current rises from 1.14 to 1.36 uA (the local reference mirror has six devices out instead of five), so the code spans about 43 uA.
- Five vbn units (50 uA) are taken off the ring input instead of three, and the DAC's fixed part grows to 93 uA (nine vbt copies) to make up for them. The ring input moves from about 53 to 96 uA over the codes at tt, ±29 % about 74 uA, against ±22 % in release one. The vbn share also holds the frequency at a held code over temperature (see the vco design note).
- The input diode shrinks from w=20 to w=15, so every stage carries 2.3 times the input current (1.73 before). The transconductor's degeneration grows from 24 to 27 um of res_high_po to hold Kvp/f near 0.4 /V.

| line | bands that close it | capacitor (w x l, um) | about | switch w (um) |
|---|---|---|---|---|
| 1 | 1 to 7 | 1.79 x 1.5 | 6.4 fF | 0.95 |
| 2 | 2 to 7 | 1.99 x 1.5 | 7.0 fF | 1.05 |
| 3 | 3 to 7 | 2.18 x 1.5 | 7.7 fF | 1.15 |
| 4 | 4 to 7 | 2.40 x 1.5 | 8.4 fF | 1.26 |
| 5 | 5 to 7 | 2.65 x 1.5 | 9.2 fF | 1.38 |
| 6 | 6 and 7 | 2.93 x 1.5 | 10.1 fF | 1.52 |
| 7 | 7 | 3.21 x 1.5 | 11.1 fF | 1.66 |

The switch is 0.15 um wide for each fF of its capacitor. Each off switch adds its drain to the node, so we did not keep release one's 0.185 um a fF, which would have cost about 4 % at the top band.

A first cut with capacitors sized from release one's per-fF effect stepped from 14.6 % at the top to 19.1 % at the bottom and put band 7 at 409 MHz (development decks at tt, schematic). The effect of a capacitor grows as the ring slows, about as the 0.4th power of the period, and the sizes above were set from that fit.

The review of the changed plan proposed two ways around the binary bank's top step: graded thermometer capacitors, or ±30 % bands on the binary bank. We took the first, because it keeps every step near 17 % at every corner, where a binary bank's top step grows with the spread of the ring's fixed capacitance. The bands still came out at about ±27 % over the codes, a little wider than the plan's ±25 %, because at the slow, cold crossing a narrower span left 1000 MHz only 2.2 % inside band 0's middle half (development decks at ss, 1.71 V, -40 C, schematic, before the unit current was raised).

## Band overlap

band_overlap (at least 5 %) is measured over whole bands, codes 0 to 1023, and the overlap of the middle halves is the separate project row mid_overlap. Adjacent middle halves overlap by at least 66 MHz at tt (vco bench) and by 6.9 % between bands 0 and 1 at ff (development deck), but not at ff, 1.89 V, -40 C with high passives (see the open items of the vco design note).

## Results

Band centres at code 512 from the vco bench at tt (`signoff sim signoff/scofab.toml vco --corner tt`, build/f-vco-tt, schematic):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| MHz | 1297.3 | 1094.5 | 926.4 | 789.2 | 675.2 | 579.6 | 498.7 | 430.6 |
| step to the next | 18.5 % | 18.1 % | 17.4 % | 16.9 % | 16.5 % | 16.2 % | 15.8 % | |

The capacitors were sized on the ring before its pfet mirror was shortened to 0.35 um and the DAC unit raised, when the steps lay between 16.3 and 16.7 % (development decks at tt). Those two changes moved the code-512 frequencies down by 1.5 % (band 0) to 4 % (band 7) and raised the top steps. The middle halves reach from 367 to 1451 MHz at tt, and the vco design note gives the whole tuning table.
