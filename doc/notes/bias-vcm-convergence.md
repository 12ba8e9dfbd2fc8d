# Bias: DC convergence of the vcm buffer

## What failed

The first dac bench runs with the final bias resistor took about 1 s for each code instead of 0.1 s. The mismatch run had not finished its first sample after 6 minutes. A development deck with the bias alone, stepping a dummy source that touches nothing, showed that every DC point fell back to gmin stepping (about 270 Newton iterations a point). So the converged solution was not a fixed point of Newton's method.

## Cause

Removing one device at a time showed that the loop of the vcm buffer together with its off clamps caused it. The clamps are the pfet from the first-stage output to vdd and the nfet from vcm to vss, with their gates at the enable levels. Without either one the iterations fell, and without both they fell to 11 to 14 a point at tt, ss and ff (56 on one mismatch sample). Changing the clamp length or the tolerances did not help, and the bias resistor only moved the problem (8.3 um converged, 7.9 to 8.2 um did not).

## Fix

We removed both clamps. With en low the buffer's tail and sink currents are already zero because vbn is clamped. The cost is that vcm floats (about 1.3 V) while the bias is off, and the off-state supply current rises from below 2 nA to 17 to 42 nA. The dac bench runs after the change are listed in the DAC first-cut note.
