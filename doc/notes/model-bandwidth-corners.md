# Bandwidth outside its limits at the slow and fast corners

## What failed

The model bench (`signoff sim signoff/scofab.toml model --corner C --out build/model-C`, model loop fitted to the schematic blocks) met both bandwidth rows at tt and missed one at each other corner. At ss bw_max_mhz is 3.28 against the specification's 3 MHz (row bandwidth_high), and at ff bw_min_mhz is 1.31 against 1.5 MHz (row bandwidth_low). The highest cases at ss are the low codes of the fast bands (N = 20, band 0 at 3.09 to 3.28 MHz over the trim code and its neighbours). The lowest at ff are the top codes of the slow bands (N = 18, band 4 at 1.31 to 1.40 MHz).

| corner | Rp (kOhm) | Icp at trim 16 (uA) | Kvp at N = 20 (MHz/V) | crossover (MHz) | -3 dB point (MHz) | ktrim_fit |
|---|---|---|---|---|---|---|
| tt | 4.01 | 131 | 395 | 1.49 to 1.73 | 1.73 to 2.26 | 230 |
| ss | 4.74 | 117 | 508 | 1.70 to 2.24 | 2.16 to 3.28 | 157 |
| ff | 3.39 | 147 | 353 | 1.18 to 1.45 | 1.31 to 1.78 | 322 |

## Cause

The trim rule sets Icp from the ring's slope in fb counts between codes 256 and 768, on the plan's premise that pump, transconductor and DAC scale together, so that the slope predicts Kvp Icp Rp / N. The slope counts hardly move over corners (52 to 80 counts at every corner), while Kvp at the same frequency moves from 353 MHz/V at ff to 508 MHz/V at ss.

- The DAC and the pump take the temperature-compensated current (vbt) and the transconductor the constant-gm one (vbn), so their ratio moves with process and temperature, and with it Kvp against the DAC's slope.
- The fitted ring sends a share of the DAC current (the shunt, 33 uA at tt, 48 uA at ss and 50 uA at ff) past its mirror, so Kvp/f grows steeply towards the bottom of a band, and more at ss than at tt.
- Rp follows the resistor corner (4.74 kOhm at ss and 3.39 kOhm at ff, about +18% and -15% from tt), and Icp moves the other way only in part.

The Ktrim that would put the crossover at 2 pi 1.6 MHz is 157 at ss and 322 at ff, and the -3 dB points of the three corners together span 1.31 to 3.28 MHz, a ratio of 2.5 against the 2.0 that the limits allow. No single Ktrim meets both rows at every corner.

## Fix, not yet made

The fix lies in the pump, the transconductor or the trim, and is for their owners to choose.

- Measure Kvp itself in the slope state, by counting fb edges with vprop pushed off vcm by a known step, instead of the DAC's slope.
- Or give the transconductor and the DAC the same reference, so that the slope count predicts Kvp at every corner.
- Make Icp follow 1/Rp (a pump reference set by a res_high_po resistor), so that Icp Rp holds over the resistor corners.

Until then both rows stay on the pending list with these figures. This is the first recorded attempt.
