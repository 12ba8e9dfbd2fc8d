# Output buffer duty cycle

## What failed

The first output buffer was three inverters (1/2, 4/8, 16/32 um) into the spine load. At band 0, code 1023 (1.38 GHz) the duty cycle at the far end of the spine was 45.2 % at tt (vco bench, schematic), at the edge of the 45 to 55 % limit.

## Cause

The ring's out had 50.9 % duty. The chain was odd and every stage had a p/n ratio of 2, so each stage's rise was slower than its fall and the errors added up. Most of the loss came from the last stage into 0.25 pF.

## Fix

The buffer is now four inverters with a p/n ratio of 2.5 (1/2.5, 3/7.5, 8/20, 20/50 um). An even chain lets the stage errors cancel in pairs. Driven by an inverter with 50 % input, the spine duty stays within 48.9 to 49.6 % at tt, ss and ff, at 1 and 1.4 GHz (buffer-only runs, schematic). Power with the spine load is 2.2 mW at 1 GHz, tt.
