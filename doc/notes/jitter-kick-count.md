# Jitter budget: a kick counted one cycle off

## What failed

The jitter study at tt on 6954580 (`signoff sim signoff/studies/studies.toml jitter --corner tt`, schematic) gave a budget of 959.4 ps rms, with 940.2 ps in the ring mirrors' line and an impulse sensitivity of 0.589 rad/fC rms (Γrms 47.3). A ring's Γrms cannot exceed about 1. Two of the twenty single kicks, at phases 0.96 and 0.11 of the cycle, read −2.2 rad/fC, and the other eighteen lay between −0.018 and +0.024 rad/fC as before.

## Cause

The shift of a kick is fitted from the edges of every node class before and after it, each edge numbered by its cycle. That number was rounded from the edge's time to the kick in periods. An edge that lies about half a period before the kick rounds one way before the kick and the same class's edges after it round the other way once the kick has moved them by a few picoseconds, so that class's count slips by one cycle. The fit then takes part of a whole period as the kick's shift. Earlier studies did not happen to place a kick there, because the ring's frequency at the loop point was different.

## Fix

Each edge is now numbered by its place in its own class's series, which no shift can change. A test puts an edge half a period before a kick and checks that the kick's small shift is recovered; it fails on the old numbering.

The same study with the fix (02d9f41) gives 196.0 ps rms at tt, with 0.0122 rad/fC rms (Γrms 0.98), 54.4 ps in the ring mirrors' line and 188.3 ps in the DAC and bias line, close to the 201.6 ps recorded before the transconductor and the device merges.
