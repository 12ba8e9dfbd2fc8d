# Bandwidth low at the fast corner

## What failed

The model bench at ff (`signoff sim signoff/scofab.toml model --corner ff --out build/model-ff`, model loop fitted to the schematic blocks) gave bw_min_mhz = 1.31 against the specification's 1.5 MHz, so the row bandwidth_low is missed at ff. The lowest cases are the top codes of the slow bands (N = 18, band 4 at 1.31 to 1.40 MHz and N = 20, band 3 at 1.35 to 1.44 MHz over the trim code and its neighbours). At tt and ss the same Ktrim met both bandwidth rows, with ss close to the upper limit.

| corner | Rp (kOhm) | Icp at trim 16 (uA) | Kvp, N = 20 (MHz/V) | crossover (MHz) | -3 dB point (MHz) | ktrim_fit |
|---|---|---|---|---|---|---|
| tt | 4.01 | 131 | see model.md | see model.md | see model.md | see model.md |
| ss | 4.74 | 117 | 458 | 1.82 to 2.04 | 2.33 to 2.92 | 161 |
| ff | 3.39 | 147 | 353 | 1.18 to 1.45 | 1.31 to 1.78 | 322 |

## Cause

The trim rule sets Icp from the ring's slope in fb counts between codes 256 and 768, on the plan's premise that pump, transconductor and DAC scale together, so that the slope predicts Kvp Icp Rp / N. Two things break that premise over corners.

- The DAC and pump take the temperature-compensated current (vbt) and the transconductor takes the constant-gm one (vbn), so at ff and -40 C the DAC's current span grows against gm. The slope then rises while Kvp does not, and the rule lowers Icp.
- Rp follows the resistor corner (3.39 kOhm at ff against 4.74 kOhm at ss, about -15% and +18% from tt), and nothing in the rule sees it.

The Ktrim that would put the crossover at 2 pi 1.6 MHz is 161 at ss and 322 at ff, and the -3 dB points of the three corners together span 1.31 to 2.92 MHz, a ratio of 2.2 against the 2.0 that the limits allow. No single Ktrim meets both rows at every corner.

## Fix, not yet made

The fix lies in the pump, the transconductor or the trim, and is for their owners to choose.

- Give the transconductor the same reference as the DAC, or the DAC the same as the transconductor, so that the slope count predicts Kvp at every corner.
- Or measure Kvp itself in the slope state, by counting fb edges with vprop pushed off vcm by a known step through the pump, instead of the DAC's slope.
- Make Icp follow 1/Rp (a pump reference set by a res_high_po resistor), so that Icp Rp holds over the resistor corners.

Until then the row stays on the pending list with this figure. This is the first recorded attempt.
