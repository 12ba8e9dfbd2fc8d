# Bias filters and vcm from the bias

## Design

The lines that set the DAC's, the pump's and the ring's offset currents are low-pass filtered inside scofab_bias. Each filter is a 4.2 MΩ res_high_po (20 segments of 0.35 by 200 µm) from the line's diode to the output pin, with a MOS capacitor from the pin to the rail that the line's devices are referred to. The users' gates sit on the filtered side. The filtered nodes carry no DC current, so every operating point is the one without filters, to within the leakage of one switch junction through the resistor (64 µV on vbt at ss, 125 °C).

| line | users | diode | R | C | corner |
|---|---|---|---|---|---|
| vbt | DAC reference and offset sources, pump sources | xpt (pfet w=4 l=1), cascoded | 4.2 MΩ | 30 pF pfet gate to vdd | 1.3 kHz |
| vbn | ring offset sinks | xnvn (nfet w=2 l=1), its own copy of xmn1 | 4.2 MΩ | 30 pF nfet gate to vss | 1.3 kHz |
| vref (vcm's reference) | vcm buffer input | 21 kΩ res_high_po | 8.4 MΩ | 10 pF nfet gate to vss | 1.9 kHz |

The capacitors are pfet_01v8 or nfet_01v8 gates (w=20 l=10 units) with source, drain and body on the rail. Every line holds them in inversion (vdd − vbt is 1.27 V at tt), so they give 6.7 to 7.2 fF/µm², about 3.5 times MIM, and only the charge above threshold must be moved at start. The models carry no gate current (igcmod = 0). A MOS capacitor's own leakage through 4.2 MΩ would shift the line, and that must be checked on silicon.

vbn's filter hangs on a new output diode (xpvn, xnvn) fed from vbp. On xmn1 itself the 30 pF slowed the beta multiplier's start to several microseconds, because its loop regenerates with a few microamps at first. The beta multiplier, the start-up, the vcm buffer's tail and sink and vcm's reference keep the unfiltered core line.

vbcp, the cascode gate line, is not filtered. A first cut filtered it too (4.2 MΩ, 9.4 pF), and in the loop deck the pump's trim pass gates, off for the unused bits, leaked about 0.6 nA into it at tt, which the resistor turned into a 2.7 mV offset on vbcp. With it the transistor ring in the loop deck ran 0.18 % below the oscillator bench's ring at the same code (0.04 % above it before the filters), and the loop bench missed model_agreement (24.9 % at tt). Shorting that one filter in the same loop deck brought the ring back up by 0.17 % (development run, schematic). The leakage grows steeply when hot, and a cascode gate's noise barely reaches the drain current, so vbcp stays on its diode.

The power-down clamps moved to the diode side. An off clamp on the filtered side leaked about 300 pA through the resistor at ss and moved vbt by 1.35 mV.

### Bypass

settle is buffered by two inverters inside the bias, like en. One nfet (w=1 l=0.15) across each whole resistor shorts it while settle is high, so that at start each line settles at its diode's speed. Every line sits below 0.95 V at every corner, so the nfet alone passes it. A single switch across the whole resistor leaves only its own junction on the quiet end to leak into the filter (two switches in series doubled the shift at ss). When settle falls, the switch's channel charge (well under 1 fC) lands on at least 9.4 pF. After the fast ramp the vbt and vbn probe currents moved by at most 0.025 % across the fall. idac moved by 0.03 to 0.14 %, which is its own settling, because at ss it was still 0.2 % low just before the fall (Results).

With the bypass on, each line still settles with C/gm of its diode, about 450 ns for vbt at tt and 560 ns at ss. The start from a 1 µs ramp takes 4.9 µs at tt and 5.8 µs at ss (Results), against the sequencer's former wait of 64 reference cycles (1.28 µs). We raised BIAS_CYCLES in rtl/scofab_seq.sv to 384 (7.68 µs) rather than shrink the capacitors, because the filter resistors' own noise rises as C falls. The timer grows from 6 to 9 bits. A cold start to acquisition now takes about 2000 reference cycles in place of 1670. The testbench's check of the wait reads BIAS_CYCLES from the sequencer and needed no change.

### vcm

vcm's reference is five copies of the vbt current less one copy of the vbn current, into 21 kΩ of res_high_po (about 40 µA at tt). The vbt current is flat with temperature, and the resistor rises by about 0.06 %/K. The vbn share rises with temperature, so the difference falls and cancels most of that rise. Because the same kind of resistor sets the vbt current, vcm also carries little of the resistor's process spread, and it does not follow vdd. The copies are taken from the unfiltered lines, and the reference's own filter covers their noise. vcm from the bias alone (development deck, schematic, not committed):

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.8 V | 0.843 V | 0.849 V | 0.836 V |
| ss, 1.71 V | 0.834 V | 0.842 V | 0.829 V |
| ff, 1.89 V | 0.854 V | 0.859 V | 0.849 V |

With only vbt copies, vcm went from 0.809 to 0.893 V over temperature at tt. The transconductor would then have added about 2.6 µA to idac over that range at a held code, which the ring's temperature balance does not expect. The divider gave 0.808 V at ss and 0.893 V at ff, so at ss, 1.71 V the pump's UP side has 21 mV less room than before, and at ff its DN side 44 mV less. The pfdcp bench has not been run at ss and ff with this change. The pump's Rp, C2 and dummy branch return to vcm as before.

The bias now draws 180 µA at tt (0.32 mW) and 182 µA at ff, −40 °C (0.34 mW), against 130 µA before. The reference's vbt copies take 50 µA in place of the divider's 10 µA, and the vbn output diode 10 µA. At ff and 125 °C, 1.89 V, it reaches 242 µA (0.46 mW), over the plan's 0.4 mW, which that crossing already exceeded (0.42 mW).

## Cold start

The start bench (`python3 benches/standby.py --start`, with scofab/standby.py) repeats the standby run for the ring's settled frequency and then starts the bias, DAC (code 512), ring, buffer, prescaler and counter from a supply ramp at its corner. settle and the divider's reset are high from the start and en is low, and at BIAS_CYCLES reference cycles after the supply reaches its value settle and reset fall and en rises, as the sequencer does at the end of the bias wait. The bench reads BIAS_CYCLES from rtl/scofab_seq.sv.

- The slow ramp (100 µs) checks that the start-up fires while the supply creeps past the thresholds, and that the filtered lines track a supply that moves slower than their own settling.
- The fast ramp (1 µs) leaves every line to charge from its diode inside the wait, and checks the capacitors on vdd and on vss together.

The quantities are idac, the current of a w=4 l=1 pfet copy cascoded by vbcp on the filtered vbt and on vbcp (as the pump and DAC take them), the current of a copy of the offset sink on vbn, vcm, and the unfiltered vbp, vbcp and vbcn referred to their rail. Each is taken as its mean over 5 ns, because idac ripples at the ring's frequency, and compared with a settled-point run at the full supply with settle and en low. start_slow_ns and start_fast_ns are the time from the supply at its value until every quantity stays within 0.5 %. The 40 ns after en rises are left out, because the ring's restart pulls on idac there and standby_restart judges it. The ring must then run within 0.5 % of the frequency that the standby run of the same bench settled to, over 40 to 72 ns after en rises. If it does not, or if a quantity is still outside at the end of the run, the figure reads as the whole run and the row misses. start_settle_step_pct is the largest change of idac and the two probe currents from the 10 ns before settle falls to the end of the run, and start_ring_pct the ring's frequency error after the wait.

The transient uses trtol = 1 and a largest step of 25 ns. The running ring then got a median of 61 to 100 time points a cycle and never fewer than 29 in these runs, while the ramp and the wait stay cheap.

| row | figure | limit |
|---|---|---|
| bias_start | start_ns, the worse of the two ramps | ≤ 7680 ns, the bias wait |

## Results

### Standby bench

Schematic, `signoff sim signoff/scofab.toml standby --corner C --out build/standby2-C` at commit 3c93de9. Every row is met at every corner.

| figure | tt | ss | ff |
|---|---|---|---|
| standby_ua | 351.8 | 347.4 | 372.7 |
| restart_ns | 11.42 | 14.34 | 10.05 |
| wake_shift_pct | −0.012 | 0.0018 | 0.0018 |
| before_mhz | 927.88 | 1056.72 | 990.70 |
| start_slow_ns | 0 | 0 | 0 |
| start_fast_ns | 4850 | 5759 | 4319 |
| start_settle_step_pct | 0.032 | 0.141 | 0.043 |
| start_ring_pct | 0.047 | 0.131 | 0.053 |
| wall time of the bench | 13.7 min | 10.9 min | 14.2 min |

idac settled last at every corner after the fast ramp. It lags vbt through the DAC's own reference mirror and unit gate line. After the slow ramp every quantity was already within 0.5 % when the supply reached its value. The standby current is 46 to 55 µA above the standby note's figures (301.7, 292.2 and 326.9 µA), close to the bias's own increase of 50 µA. The ring at ss runs 0.9 % faster than before (1047.79 MHz in the standby note), because vcm at ss is 0.828 V from the bias where the divider gave 0.808 V, and the transconductor adds that difference to idac. The cold start added about 10 minutes a corner to the bench, mostly in the slow ramp (about 4.5 minutes of ngspice).

### Jitter budget

`signoff sim signoff/studies/studies.toml jitter --corner tt --out build/jitter-tt-before` at 5e26818 and `--out build/jitter-tt-after` at 3c93de9, schematic. Every figure is an estimate from impulse sensitivity and `.noise`.

| source (ps rms, 10 kHz to 25 MHz) | before | after |
|---|---|---|
| ring inverters, keepers and band switches | 3.04 | 3.06 |
| ring mirrors and transconductor | 54.40 | 54.87 |
| DAC and bias currents | 188.25 | 18.07 |
| pump and Rp | 1.52 | 0.57 |
| reference buffer and detector | 0.05 | 0.05 |
| DAC quantisation after the sigma-delta | 3.07 | 3.07 |
| root sum of squares, against 12 | 196.01 | 57.93 |

The shares of the DAC and bias line by device come from the control-noise run's device vectors, each shaped as the line's own spectrum and integrated over the same band. A filter's share is the root sum of squares of its 20 segments.

| device (ps, after) | share |
|---|---|
| xdac.xnm, DAC reference mirror | 9.32 |
| xdac.xos, DAC offset sources | 8.21 |
| xdac.xnd, DAC reference diode | 6.84 |
| xbias.xme2, sum diode | 5.66 |
| xbias.xnt | 3.99 |
| vbt filter resistor | 3.01 |
| xbias.xna, xnb, vcm buffer pair | 2.64 each |
| xdac.xgd, xdac.xpr | 2.53, 2.39 |
| vbn filter resistor | 2.08 |
| xbias.xmn1 | 1.97 |

Before the filters the same line was led by xme2 (114.5 ps), xnt (94.0), xmn1 (69.6), xme1 (50.2) and xpe (43.8). The bias's devices now reach the ring only through filters whose corners lie a decade under the band's edge, so they are cut by about 20. What is left is the DAC's own reference path, which the bias filters do not reach, the filter resistors, and the vcm buffer's input pair, whose noise reaches vprop unfiltered. The ring's input diode and offset sinks (ring mirrors line) now set the total.

### DAC bench

The first dac run with the filters (`signoff sim signoff/scofab.toml dac --corner tt`, commit 3c93de9) missed dac_monotonic at −8.72 LSB in mismatch sample 10. That sample's operating point had converged falsely under the deck's device bypass (after dynamic gmin stepping failed), with the bias's input inverters at mid-rail, the filter switches half on and vbt near 0 V, so code 0 read 75.6 µA. The same deck without bypass converged to vbt at 0.529 V. Both of the DAC bench's decks now run with bypass=0 (scofab/dac.py), and sample 10 took 158 s of ngspice without bypass against about 295 s with it. With that change (`signoff sim -j 2 signoff/scofab.toml dac --corner tt --out build/dac2-tt` at caa23a2) dac_monotonic is met:

| figure (tt, 10 mismatch samples) | range |
|---|---|
| dnl_min_lsb | −0.628 to −0.041 |
| dnl_max_lsb | 0.274 to 0.689 |
| inl_max_lsb | 0.648 to 1.179 |
| idac_code0_ua | 83.3 to 103.8 |
| idac_code512_ua | 102.0 to 127.7 |

### Pump and loop at tt

`signoff sim -j 1 signoff/scofab.toml pfdcp --corner tt --out build/pfdcp-tt` at a86cb45 met every row: detector_sign 16.03 fC, detector_monotonic 1.36 fC, pfd_exclusive 0 ps, icp_ua 130.5, tr_ps 132.8.

`signoff sim -j 2 signoff/scofab.toml loop --corner tt --out build/loop-tt` at a86cb45 (14.8 minutes) met every row but model_agreement, which read 24.9 % against 20 %. The same bench on the files of 5e26818 (an unpacked copy, `signoff sim -j 2 signoff/scofab.toml loop --corner tt`) read 14.4 %, with settle_cycles 60, hold_error_ps 52.9 and dn_charge_fc 0.0, so the miss comes with this change.

| figure | value |
|---|---|
| hold_error_ps, spe_ps | 44.6, 37.8 |
| transistor_hold_error_ps, transistor_spe_ps | 35.8, 1.9 |
| step_error_pct | 24.9 |
| settle_cycles, settle_gear | 80, 6 |
| power_mw | 5.02 |
| spur_dbc | −48.2 |
| decision_to_dac_ns | 10.09 |

The settling run overshot to +261 ps and ended at its 80-cycle limit with errors of 32 to 45 ps. The held transistor run, started from the settling run's state, then drew 15 to 18 fC of DN charge a cycle, so the two runs did not start from the same point, and the step run's first error (−163 ps) is compared with a model that starts at +36 ps. The filtered lines are not the cause. The same settling deck, run again from the bench's folder with the lines saved (development run, schematic), held vbt, vbn and vcm's filtered reference within 5 µV over the 1.69 µs, and vbcp moved by 0.05 mV at the first pump edges. vcm sat at 0.8488 V, 1.5 mV under the divider's value. The cause was the filter on vbcp (see Design), which is now taken out. With vbcp on its diode, `signoff sim -j 2 signoff/scofab.toml loop --corner tt` at 0eeab80 met every row, with model_agreement 15.8 %, hold_error_ps 47.8, spe_ps 38.1 and spur_dbc −43.8, and the transistor ring in the loop deck ran 0.04 % above the oscillator bench's ring, as before the filters. At the same commit the pfdcp bench at ss met every row (detector_sign 13.67 fC, detector_monotonic 1.37 fC) and the start bench at ss gave bias_start 5778 ns.

## Open points

- The DAC's reference mirror and the vcm buffer are not filtered.
- The cold start takes about 10 minutes a corner. It is a bench of its own, start, so that the planted fault on standby_restart, which reruns its bench at every corner, does not run the ramps again. A larger step during the slow ramp would save part of it.
- The jitter study has not been run at ss and ff with the filters.
- MOS capacitor leakage on silicon is not modelled.
- The bias exceeds 0.4 mW at ff, 125 °C, 1.89 V.
