# Ring tuning range from the DAC current

## What failed

The DAC moves its current from 82 to 118 uA, which is ±18 % about 100 uA. The first ring mirrored that current straight into its stage sources, and the band at code 0 to 1023 spanned only ±10 to ±14 % (ring-only runs at tt, schematic, with an ideal current into idac). With bands that narrow the middle halves could not both overlap and cover 480 to 1250 MHz, because a binary bank whose first step is below the middle-half width does not reach a total ratio of 2.2.

## Cause

- The diode and the stage sources ran at about 0.45 V of overdrive (nfet) and 0.85 V (pfet). The sources dropped into triode for most of each edge, so they acted as resistors and not as current sources.
- A lightly starved stage idles between edges. Its source node charges to the rail and dumps that charge into the next edge, a share of the delay that does not scale with current.

Frequency rose as about the 0.65th to 0.85th power of the DAC current.

## Fix

- The diode is 20/0.5 and the pfet diode 60/0.5, so both run near 0.2 V of overdrive and the ring sources stay saturated through the edge.
- Three 10 uA constant-gm units (vbn) are taken off the DAC current before the diode. The ring then sees 62 to 98 uA, and the band spans ±20 to ±23 % over the codes at tt (vco bench, tt, schematic).

Note that the offset comes from the constant-gm bias and not from the temperature-compensated reference, so it adds to the ring's drift at a held code. That drift has not been measured yet.
