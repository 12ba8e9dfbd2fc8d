# Loop start and the pump enable

The loop decks start from the operating point with the pump enabled, the divider held and no reference edge. Two bench clock pulses load the preset into the logic, the divider is released at 20 ns, and the first fb edge is paired with the first reference edge. The detector therefore never holds a stale edge when the pump can act.

## What failed

The first loop decks held the pump off (`off` high) through the preset and released it 2 ns after the divider's first fb edge. In the settling run at tt (band 1, code 392, ring and dividers as the fitted stand-in) the first fb period came out 21.75 ns and the second 16.7 ns, while vprop moved by less than 2%. A probe run of the same deck showed the cause:

| time (ns) | off (V) | vbcp (V) | vbt (V) | idac (uA) |
|---|---|---|---|---|
| 39 | 1.80 | 0.321 | 0.532 | 96.2 |
| 42 | 0.00 | 0.693 | 0.517 | 39.9 |
| 57 | 0.00 | 0.350 | 0.476 | 120.5 |
| 108 | 0.00 | 0.320 | 0.532 | 96.7 |

When the pump is enabled, its cascode gates, held at vdd while off, are switched onto vbcp and pull it up by 0.37 V. vbcp also biases the DAC's cascodes, so the DAC current falls to 40 uA and then takes about 70 ns to settle. A trim change switches the same gates and will do the same in smaller steps.

## Fix in the benches

We keep `off` low from the operating point, so that no charge is shared at the start. The detector must then see no reference edge before the first fb edge, so the logic takes its preset from two bench clock pulses at 0.5 ns and 1.5 ns instead of from the reference. In the settling run the reference generator starts 1 ns after the first fb edge, which gives the -1 ns start without a stale edge. The same settling deck then starts at -1188 ps with idac steady at 96.2 uA.

## Open point

The pump and the DAC share vbcp, and the bias drives it weakly. Release four enables the pump on wake, so the glitch will reach the loop there unless the pump's off state parks its cascode gates at vbcp, or the pump gets its own cascode bias.
