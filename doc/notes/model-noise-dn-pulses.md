# DN pulses in lock under the seeded noise

## What failed

The seeded-noise run of the model loop (`signoff sim signoff/scofab.toml model --corner tt --out build/model-tt`, model fitted to the schematic blocks) held N = 20 in band 1 at trim 14 with the decision point 20 ps from the detector's step. Over 10,000 locked reference cycles the detector gave 3032 DN pulses, so nearly a third of the cycles corrected on the DN side. The phase error at the detector was 69.9 ps on average with 137.0 ps rms, and the output's jitter from 10 kHz to 25 MHz came to 135.2 ps rms (jitter_run_ps) against the specification's 12 ps. At ss (band 1, trim 17) the same run gave 2684 DN pulses and 121.2 ps, and at ff (band 3, trim 22) 2835 and 121.2 ps. The first run of this kind, before the detector's tr moved to 121 to 155 ps, gave 3137, 3357 and 2998 DN pulses and 140.4, 138.1 and 126.4 ps. No row holds the DN count, but the plan's decision point was chosen so that DN pulses stay out of lock, and this run is the one that shows whether they do.

## Cause

The wander of the phase is about seven times te0. Almost all of it comes from the control current. The bias current's flicker noise, copied into the DAC, moves idac by 255 nA rms over the record at tt (about 3.6 MHz at the ring), and the loop suppresses little of it inside its bandwidth, as the note on the bias flicker noise explains. The timing noise at the detector's input is only 3.89 ps rms. The mean error lies 50 ps above te0, because the integral path at its finest gear slews too slowly to hold the sampler's median at te0 against the slowest part of the wander.

A larger te0 would not remove the pulses. Even at the top of its window (55 ps) the step would lie well inside a wander of 137 ps rms.

## Fix

The fix is the one that the jitter row needs: the flicker noise of the bias current that the DAC and the pump copy must fall by about a factor of ten, through larger vbt devices, a reference that does not take the difference of two currents, or filters on the DAC's gate lines with their settling handled at enable. None of these is in the netlists yet, so the DN count stays as measured here and the jitter row stays open. The run leaves out the ring's own node noise, which the budget puts at 3 to 4 ps for the inverters, so the figures above are a floor for the circuits as built.
