# DAC, first cut

## Design

The DAC sources idac = 93 uA + code x 42 nA into the ring's idac input, with code = 32 x (thermometer lines high) + bin[4:0]. Every source is a pfet from vdd with its own cascode, and every switched source steers its current either to idac or to vss, so the sources never stop.

- Unit device: pfet w=1.5 l=10. A thermometer unit is four of them in parallel (1.36 uA). Bit 4 is two, bit 3 is one, and bits 2 to 0 are stacks of them (see the note on the binary stacks).
- Local reference: a vbt copy (w=4 l=1, cascoded by vbcp) gives 10 uA into an 11-finger nfet diode, whose 6-finger mirror draws 5.45 uA through a diode of 16 unit devices. That diode is cascoded like the units, so its devices see the same drain voltage.
- Cascodes: pfet w=1.5 l=0.5 per source, gate vcd from a pfet diode (w=2.5 l=10) at 1.8 uA, leaving 0.38 V across the unit sources at tt (0.42 V at ss, 0.35 V at ff). A unit source needs 0.30 V (tt) to 0.34 V (ss) to stay within 1 % of its saturated current.
- Offset: nine cascoded vbt copies (90 uA) and two units that are always on (2.7 uA).
- Switches: pfet w=1 l=0.15 to idac and to vss, driven by the DAC's own two inverters on each logic input.

Release one had eight vbt copies and a 5-finger reference mirror, so idac was 82 uA + code x 35 nA. Release two raises the unit current by 6/5 and adds one vbt copy, so that the code moves the ring current by ±29 % and the ring can take 50 uA of vbn current off its input (see the note on the ring band plan). The unit devices and their matching are unchanged, and the higher current lowers a unit's relative mismatch slightly, because the overdrive grows.

The unit is sized for matching. The kit models mismatch as a threshold shift of 5.86 mV um / sqrt(WL) for pfet_01v8, so the current mismatch is set by the length at a given current, not by the overdrive. A unit of four w=1.5 l=10 devices gives sigma near 0.6 %, which is 0.2 LSB at a carry. A length of 4 um gives 1.5 %.

## Bench

benches/dac.py steps through every code in one slow transient staircase, with the bias, the DAC and the ring's input as transistors. The 36 logic lines are bench drivers of the code, each through 1 kOhm, and each code is held for 1 ms in steps of 0.5 ms, so every reading is a DC point (see the note on the code sweep under mismatch). The DNL and INL are taken in LSB of the run's own average step from code 0 to 1023, and the carry spread is the range of the 31 steps into codes 32k. idac is loaded by scofab_vco in band 0 with its ring stopped, and falls back to a diode-connected nfet (w=10 l=0.5) when that cell is not listed. A second run forces idac from 0.3 to 1.2 V in 10 mV steps at codes 0 and 1023, and compliance_pct is the largest change from the current at 0.75 V over 0.4 to 1.1 V.

## Results

Schematic, from `signoff sim signoff/scofab.toml dac` with the earlier `.dc` sweep and the stand-in load. The note on the code sweep under mismatch gives the figures of the staircase with the ring's input as load, at every corner and over mismatch.

| figure | tt |
|---|---|
| idac_code0_ua | 82.36 |
| idac_code512_ua | 100.39 |
| idac_code1023_ua | 118.39 |
| lsb_na | 35.23 |
| dnl_min_lsb | -0.018 |
| dnl_max_lsb | 0.101 |
| inl_max_lsb | 0.087 |
| carry_spread_lsb | 0.00005 |
| compliance_pct | 0.20 |

The nominal carry steps are 1.06 LSB, because bits 2 to 0 still weigh about 1.3 % less than their share. A development deck gave idac of 72.9 to 105.0 uA at ss and 92.6 to 133.1 uA at ff (the vbt spread over process), with 31.4 and 39.5 nA an LSB.

## Release two

All figures are schematic. Nominal devices, `signoff sim signoff/scofab.toml dac --corner tt --samples 0` (build/f-dac-tt): dnl_min_lsb -0.020, dnl_max_lsb 0.124, inl_max_lsb 0.106, idac 92.84 uA at code 0, 114.44 uA at code 512 and 135.99 uA at code 1023, lsb_na 42.18, compliance_pct 0.20. The corner crossings note gives the same figures at the four crossings.

Mismatch, `signoff sim -j 1 signoff/scofab.toml dac --corner tt` (build/f-dac-mm, the dac_monotonic row, met): over ten samples dnl_min_lsb lay from -0.51 to -0.08, dnl_max_lsb from 0.24 to 0.76, inl_max_lsb from 0.50 to 1.14 and carry_spread_lsb from 0.57 to 0.85 LSB. The worst dnl_min_lsb (sample 4) keeps 0.49 LSB from the row's -1 LSB, against 0.28 LSB in release one. The run took 24 minutes of wall time and 23.7 minutes of one core.
