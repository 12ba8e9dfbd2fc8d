# Floating band capacitor plates

## What failed

With each MIM capacitor on the ring node and its switch to vss, an open bit left the capacitor's bottom plate floating. The vco bench at tt (schematic) stopped with "frequency still moving" at band 0 and band 1, where the frequency crept up by about 1 % over 30 ns after start.

## Cause

The floating plate follows the node swing of about 1.6 V. Its low end is clamped by the switch's drain junction, which pumps the plate's mean level up slowly through a weakly forward-biased diode. Until that settles, the open capacitor loads the node by a varying amount. The same drift would follow every band change in the loop.

## Fix

The switch now sits between the ring node and the capacitor, and the capacitor's other plate is at vss. An open bit leaves only the switch's drain on the node, and nothing on the node swings a floating plate. The frequency now settles within 0.05 % about 20 ns after start, and the largest band step is 16.5 % (vco bench, tt, schematic).

Note that the closed switch passes the node only up to about vdd - Vt, so the capacitor is not charged across the top of the swing. The band plan was tuned with this in place.
