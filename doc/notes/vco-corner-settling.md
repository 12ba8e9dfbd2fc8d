# Settling time of the vco bench at the corners

## What failed

At tt the ring settles within 0.3 % about 20 ns after start. At ff the first point (band 0, code 0) needed three runs, with 20, 40 and 80 ns of settling, before its frequency held still (vco bench, ff, schematic). At one point a minute on each core the full ff table would take about two hours, so that run was stopped. At ss a few points need the 40 ns run.

## Cause

At ff (-40 C) the operating point is not the bias's running state. In the first 2 ns after start the bias draws 240 uA and the DAC 2 mA, then both fall to about a tenth of their running current and climb back over the next 40 ns. The ring sees no DAC current until about 16 ns and settles near 45 ns. The ring itself settles in about 20 ns once its current is there.

## Fix

- Each band is now one run, so the start-up is paid once a band. Only the first window of a run is lengthened when it still moves, doubling from 20 ns up to three times. The windows after a code or vprop step are never lengthened (see the bench cost note).
- The bias start-up at ff belongs to the bias block and is not changed here. Until the operating point lands on the running state, every deck with the real bias needs about 60 ns of settling at ff.
