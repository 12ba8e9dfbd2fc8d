# Quiet ring mirrors

The ring's input diode, offset sinks and stage mirrors carry the DAC's code and the proportional current to the stages. No filter can sit in their path, so their flicker noise must fall by their own sizing. Before this change they gave 54.4 ps of the 196.0 ps jitter budget at tt, most of it from the input diode (43.6 ps) and the offset sinks (24.4 ps).


## Status

These sizes are not in the netlists on main. They are kept on branch ring14b (e5f5f9c). Merged with the bias filters, the CI run on a clean clone at 78bbb29 (stopped before its loop benches and faults) gave relock 26.0 us at tt against 5 us, from the limit cycle after a wake, and standby_current 543.0 uA at ff against 500 uA, where the ring's floating nodes in standby (pending, standby-ring-float) met the bias's extra 50 uA. With the bias filters alone, `signoff sim signoff/scofab.toml model --corner tt` at ea11f4f gave relock 1.55 us, and the standby bench at ff 372.7 uA, so the ring waits until the logic breaks the limit cycle and the restorer's standby current is mended. The same CI run's model bench at tt gave a budget of 48.3 ps with both changes (37.1 ps ring mirrors, 30.6 ps DAC and bias), against 62.0 ps with the bias filters alone.

## Design

Every nfet of the mirror (input diode, leg and the three stage sinks) is now 1 um long. The input diode keeps its W/L, so its overdrive stays as it was. The leg and the stage sinks are narrower than the same W/L would give, because a 1 um sink loses less current at low drain voltage than a 0.5 um one, and at the same ratios the ring ran 14 to 17 % faster (first sizing, below). The offset sinks are 2 um long, and the pass switch is four times as wide to drive four times the gate area on vn. The pfet diode and the stage sources stay at 0.35 um, because their share of the budget is small and vp sets the restart time.

| device | before | after | reason |
|---|---|---|---|
| xndiode | w=15 l=0.5 | w=30 l=1 | flicker current halves at the same overdrive |
| xnleg | w=20 l=0.5 | w=36.5 l=1 | same length as the diode, ratio 1.22 in place of 4/3 |
| xnsink1 to 3 | w=34.5 l=0.5 | w=56 l=1 | same length as the diode, ratio 1.87 in place of 2.3 |
| xnoffset | w=2 l=1, 5 in parallel | w=3.85 l=2, 4 in parallel | half the flicker current, 90 % of the vbn reference's rise with temperature |
| xnpass | w=8 l=0.15 | w=32 l=0.15 | four times the mirror gates behind it |

Source degeneration was not used. At the top band the stage sinks already dip into triode for part of each cycle (ns1 from 0.11 to 0.25 V against a vdsat of 0.17 V at ss, band 0, code 1023), so a resistor under them has no headroom. The input side could take one, but the pfdcp bench copies the ring's input devices by name and cannot hold an inner node.

### Flicker noise of the kit's nfet

We measured the drain noise current of an nfet mirror at 60 uA and 10 kHz with `.noise` at tt (development deck, schematic). In strong inversion the relative flicker current falls as 1/L and hardly depends on W, so a longer channel helps and a wider one does not.

| form (60 uA) | gate (V) | relative noise at 10 kHz (1/sqrt(Hz)) |
|---|---|---|
| w=15 l=0.5 | 0.728 | 2.19e-6 |
| w=30 l=1 | 0.696 | 1.20e-6 |
| w=60 l=2 | 0.671 | 0.63e-6 |
| w=120 l=4 | 0.658 | 0.34e-6 |
| w=15 l=1 | 0.752 | 1.31e-6 |
| w=15 l=0.5, 1 kOhm under each device | 0.801 | 1.08e-6 |
| w=15 l=0.5, 2 kOhm under each device | 0.873 | 0.65e-6 |

Each step in length costs its square in gate area. At 1 um the gates on vn grow from about 70 to 280 um², and that sets the restart time (below). We stopped at 1 um for that reason.

### Offset sinks

The offset sinks take about 50 uA off the DAC current, and their current rises with temperature against the ring's own rise at a held code. They copy vbn from a 1 um reference device in the bias, and a copy of another length does not rise as much, because its threshold differs at the same gate voltage. From -40 to 125 C at tt (development deck with the bias, drain at 0.72 V):

| form | current at 27 C (uA) | rise from -40 to 125 C (uA) | relative noise at 10 kHz (1/sqrt(Hz)) |
|---|---|---|---|
| w=2 l=1, 5 in parallel (before) | 51.6 | 20.7 | 1.10e-6 |
| w=3.85 l=2, 4 in parallel (now) | 53.8 (w=4) | 18.9 (w=4) | 0.60e-6 |
| w=8.75 l=4, 3 in parallel | 52.0 | 11.0 | 0.33e-6 |

A first cut used the 4 um form. It gave 10.4 ps in the budget, but the held code at tt then drifted by 12.2 % over temperature against 3.6 % before (jitter study and vco bench at tt on a working copy with that form, not committed, schematic), because its rise is about half that of the reference. The 2 um form keeps 90 % of the rise, and the drift came back to 4.8 %.

### Standby restart

In standby vn is held at vss, and at enable the DAC current, less the offset sinks' share, must charge the mirror gates before the ring starts. Four times the gate area therefore raised restart_ns from 11.4 to 23.9 ns at tt and from 14.4 to 30.4 ns at ss, against the 40 ns allowed. The same gates slow the ring's settling after a DAC step (settle_ns 10.7 ns at tt against 5.4 ns).

## Results

All figures are from the schematic. The "before" figures are the jitter study at 5e26818 and the follower's runs recorded in the note on the bandwidth at the corners. The "after" runs use the netlist of 6382524, the first sizing. The second sizing has its own section below.

### Jitter budget at tt

`signoff sim signoff/studies/studies.toml jitter --corner tt --out build/jitter-tt` (an estimate from the impulse sensitivity and `.noise`, not a measured jitter).

| source (ps rms) | 5e26818 | 6382524 |
|---|---|---|
| ring inverters, keepers and band switches | 3.04 | 3.40 |
| ring mirrors and transconductor | 54.40 | 34.39 |
| DAC and bias currents | 188.25 | 172.99 |
| pump and Rp | 1.52 | 1.45 |
| reference buffer and detector | 0.05 | 0.05 |
| quantisation | 3.07 | 2.68 |
| total | 196.01 | 176.44 |
| loop point | band 1, code 341 | band 2, code 457 |
| Kdac (MHz/uA) | 15.17 | 13.27 |
| DAC LSB (MHz) | 0.640 | 0.560 |
| Γrms, Γdc | 0.98, 0.13 | 1.13, 0.45 |

Share of each ring device, taken from the study's control-noise and ring-noise vectors with the budget's own loop shaping (ps rms):

| device | 5e26818 | 6382524 |
|---|---|---|
| xndiode | 43.6 | 25.6 |
| xnleg | 19.4 | 16.1 |
| xnoffset | 24.4 | 14.0 |
| xnsink1 (each stage) | 6.2 | 2.1 |
| xpdiode | 3.4 | 5.1 |
| xpsource1 (each stage) | 2.9 | 3.8 |
| xnpass | 4.4 | 2.0 |
| xpcopy, xpload | 3.6, 3.6 | 3.3, 3.3 |

The ring now runs faster at a given current, so 1 GHz moved to band 2, and Kdac there is 12.5 % lower. This lowers every line that passes through the control current, the bias's among them. The leg and the pfet devices fell less than the diode, and the pfets rose. They reach the ring nodes through the impulse sensitivity, whose dc part grew from 0.13 to 0.45 while the ring's duty cycle fell from 49.1 to 47.4 %.

### Model rows

`signoff sim signoff/scofab.toml model --corner C --out build/model-C`, the model loop fitted at the corner to the schematic blocks. tt and ss ran at 6382524. The ff run at aca81d2 stopped in the ring fit (below), so the ff column is empty. The "before" column is the run recorded in the note on the bandwidth at the corners (third attempt).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz (bandwidth_low, at least 1.5) | 1.694 | 1.656 | 1.662 | 1.710 | 1.709 | stopped |
| bw_max_mhz (bandwidth_high, at most 3) | 2.553 | 2.598 | 2.653 | 2.781 | 2.365 | stopped |
| peaking_db (peaking, at most 1.5) | 0.18 | 0.33 | 0.23 | 0.32 | 0.17 | stopped |
| search_misses (calibration) | 0 | 0 | 0 | 0 | 0 | stopped |
| rail_margin_lsb (temperature_tracking, at least 1) | 309 | 253 | 224 | 294 | 376 | stopped |
| relock_us (relock, at most 5) | 1.91 | 1.79 | 1.51 | 50 (missed) | 1.71 | stopped |
| trim codes set | 13 to 22 | 13 to 22 | 9 to 17 | 9 to 18 | 16 to 25 | stopped |
| ktrim_fit | 4671 | 4607 | 4746 | 4569 | 4587 | stopped |
| DAC LSB at the 1 GHz loop point (MHz) | 0.640 | 0.560 | | 0.607 | | stopped |

The LSB in MHz is the ring fit's slope times the DAC's current a code at the code where the fit runs at 1 GHz (scofab.jitter.loop_point on the run's fit.json): band 2, code 457 at tt and band 1, code 482 at ss. The jitter study at 5e26818 gave 0.640 MHz at tt with the 0.5 um mirror. We have no figure at ff.

The relock row is missed at ss. The wake at N = 20 from 125 to 105 C relocked, but 2468 edges into the 2500 that the testbench checks, one fb edge lay 100 ps or more off, so the run reads 50 us. This is the limit cycle across the detector's step that the note on the limit cycle after a wake describes. The relock row rests on a few picoseconds there, and a change of the ring fit moves the case across it, as the restorer's footer did at tt. We changed nothing in the loop or the testbench to pass it. The branch therefore waits, like the footer, until the limit cycle is broken in the logic.

The model bench at ff stopped in its ring fit with "ring_b: no settled run with 50 steps a cycle after four tries". Band 6 at code 256 ran at about 645 MHz, and from 100 to 160 ns its cycles scattered from 641.8 to 647.5 MHz, 0.45 % off their mean against the fit's 0.3 % check, so each longer settling read as unsettled. The scatter is the same from cycle to cycle over the whole run, with no trend, and the note on the bias flicker noise records 0.29 % for the 0.5 um mirror in the same place. The temperature_tracking and relock rows at ff are therefore not measured, and the bandwidth rows at ff neither.

Ktrim stays 4672. ktrim_fit lies 1.4 % (tt) and 2.2 % (ss) below it, the trim codes set (9 to 22) stay inside the trim's 5 bits, and both bandwidth rows are met at tt and ss. The slope count and the trim rule see the ring only through the ratio of Kvp to the slope a code, which the mirror does not change, so we did not refit Ktrim.

### Oscillator rows

`signoff sim signoff/scofab.toml vco --corner C --out build/vco-C`.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_mhz (range_low, at most 600) | 303.5 | 345.9 | 236.9 | 267.5 | 410.4 | 468.2 |
| fmax_mhz (range_high, at least 1000) | 1595.5 | 1849.9 | 1310.9 | 1482.2 | 2020.6 | 2381.4 |
| overlap_pct (band_overlap, at least 5) | 36.7 | 35.2 | 45.1 | 44.0 | 32.3 | 29.6 |
| mid_overlap_mhz (mid_overlap, at least 0) | 65.9 | 79.1 | 68.4 | 80.0 | 74.9 | 75.8 |
| mid_low_mhz (mid_low, at most 600) | 368.5 | 423.7 | 301.6 | 341.9 | 486.0 | 558.1 |
| mid_high_mhz (mid_high, at least 1000) | 1453.5 | 1687.5 | 1186.1 | 1342.9 | 1845.7 | 2185.3 |
| divider_misses (divider) | 0 | 0 | 0 | 0 | 0 | 0 |
| kvp_mhz_per_v | 308.0 | 358.2 | 270.6 | 301.7 | 387.8 | 446.4 |
| settle_ns | 5.4 | 10.7 | | 15.1 | | 7.2 |
| drift_span_pct | 3.63 | 4.81 | 2.26 | 4.28 | 1.23 | 1.76 |

Every row is met at every corner. The ring runs 14 to 17 % faster at every point at tt (duty 47.4 % against 49.1 %). The balanced operating points of both mirrors give the same sink current within 2.5 % at ss, band 0, code 1023, while the running ring was at 1502 against 1305 MHz (development decks), so we take the cause to be that the 1 um sinks lose less current at low drain voltage than the 0.5 um ones. The band steps and the span over the codes did not change at tt (537 ppm a code against 532). The divider still counts right at the ring's top, 2589 MHz at ff. settle_ns doubled, because the DAC current reaches the ring through the larger gate area on vn.

The faster ring moves the band plan's ends at the crossings. Development decks with the bias, DAC, ring and output buffer (schematic, band 0 at code 256 against band 1 at code 768, ff with 1.89 V, -40 C and high passives) put band 0's middle half 7.8 MHz above band 1's with the 0.5 um mirror (1136.5 against 1128.7 MHz) and 31.4 MHz above it with the 1 um mirror (1336.5 against 1305.1 MHz). That crossing already had a gap (pending item corner-crossings), and it grew from 0.7 to 2.4 %.

### Standby rows

`signoff sim signoff/scofab.toml standby --corner C --out build/standby-C`.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| standby_ua (standby_current, at most 500) | 301.7 | 321.3 | 292.2 | 370.2 | 326.9 | 336.6 |
| restart_ns (standby_restart, at most 40) | 11.42 | 23.94 | 14.40 | 30.37 | 9.83 | 18.95 |
| wake_shift_pct (standby_wake_shift, within 0.5) | -0.013 | -0.030 | -0.011 | -0.058 | -0.002 | -0.012 |
| standby_divider_edges (standby_divider) | 0 | 0 | 0 | 0 | 0 | 0 |

The standby current at ss rose by 78 uA. In standby only a1 is held and the other ring nodes float, so the level restorer's current depends on where they come to rest (pending item standby-ring-float). We have not traced which node moved.

## Second sizing

With the first sizing (w=40 leg and w=69 sinks at 1 um, the 0.5 um mirror's ratios) the ring ran 14 to 17 % faster, the relock row was missed at ss and the model bench stopped at ff. We brought the tuning back by narrowing the stage sinks and the leg. The sinks set the top of the range and the leg the bottom, so both were needed. The vco bench at tt (`signoff sim signoff/scofab.toml vco --corner tt -j 2 --out build/vco-tt-NAME`, schematic, working copies of a84456c with only these widths changed, except the first two rows and the last):

| leg, sinks (w at l=1) | fmin_mhz | fmax_mhz | mid_low_mhz | mid_high_mhz | kvp_mhz_per_v | duty_pct |
|---|---|---|---|---|---|---|
| 0.5 um mirror (main) | 303.5 | 1595.5 | 368.5 | 1453.5 | 308.0 | 49.1 |
| 40, 69 (6382524) | 345.9 | 1849.9 | 423.7 | 1687.5 | 358.2 | 47.4 |
| 40, 60 | 332.2 | 1710.7 | 410.8 | 1545.8 | 350.0 | 49.7 |
| 40, 52 | 317.6 | 1484.3 | 389.7 | 1337.3 | 312.6 | 51.5 |
| 34, 60 | 284.1 | 1625.7 | 350.7 | 1475.9 | 314.5 | 47.2 |
| 37, 60 | 308.4 | 1688.1 | 381.2 | 1530.1 | 337.7 | 48.3 |
| 36.5, 56 (2803878) | 297.1 | 1600.5 | 368.6 | 1443.5 | 329.9 | 49.3 |

At 2803878 the range and the middle halves are within 2.1 % of main's. Kvp is 7.1 % above main's. The model fits Kvp at each corner, and its rows below are met with Ktrim kept at 4672.

### Ring fit at ff

The model bench's ring fit runs band 6 at code 256, then at a vprop step, then at code 768, in one transient. Its time step comes from a rough tuning guess (583 MHz for band 6, code 768), and ngspice took every step at that maximum. With the first sizing band 6 ran at 645 MHz at code 256 and 845 MHz at code 768, so the first window had 50 steps a cycle and the last 38. The edges then scatter from cycle to cycle by the step's interpolation error, and the first window read as unsettled. An unsettled first window is taken as a slow start-up, so each retry doubled the settling time and none refined the step, and after four tries the bench stopped. The scatter is numerical, not a property of the 1 um ring. At 2803878 band 6 runs at 553 and 739 MHz, the retry refined the step to 25.8 ps (70 steps a cycle at code 256), and the last 14 cycles before the vprop step lie within 0.11 % of their mean against 0.20 % in the failing run.

### Model rows at the second sizing

`signoff sim signoff/scofab.toml model --corner C -j 2 --out build/model-C-c56l365` at 2803878, schematic.

| figure | ss | ff |
|---|---|---|
| bw_min_mhz (bandwidth_low, at least 1.5) | 1.806 | 1.645 |
| bw_max_mhz (bandwidth_high, at most 3) | 2.723 | 2.331 |
| peaking_db (peaking, at most 1.5) | 0.41 | 0.23 |
| search_misses (calibration) | 0 | 0 |
| rail_margin_lsb (temperature_tracking, at least 1) | 313 | 267 |
| relock_us (relock, at most 5) | 2.01 | 1.97 |
| trim codes set | 9 to 17 | 14 to 21 |
| ktrim_fit | 4556 | 4644 |
| kvp_mhz_per_v | 478.2 | 492.9 |
| bw_uncertainty_pct | 28.6 | 3.1 |

Every row is met at ss and ff. The relock at ss comes back to 2.01 us, against 50 us with the first sizing, but the limit cycle after a wake is not broken, so this row still rests on a few picoseconds. At ss one neighbouring trim (ratio 14, band 2, trim 10) read ±28.6 %, while the trim set there read ±0.7 %. The model bench at tt was not run at this sizing.

### Standby rows at the second sizing

`signoff sim signoff/scofab.toml standby --corner C -j 2 --out build/standby-C-c2` at 2be2159 (same netlist as 2803878), schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| standby_ua (standby_current, at most 500) | 301.7 | 301.3 | 323.1 |
| restart_ns (standby_restart, at most 40) | 22.13 | 27.61 | 18.12 |
| wake_shift_pct (standby_wake_shift, within 0.5) | -0.030 | -0.049 | -0.009 |
| standby_divider_edges (standby_divider) | 0 | 0 | 0 |

Every row is met. The restart is shorter than with the first sizing (23.9 and 30.4 ns at tt and ss), because the narrower sinks and leg put less gate on vn. The standby current at ss is back at main's figure (292.2 uA), against 370.2 uA with the first sizing.

### Oscillator rows at ss and ff at the second sizing

`signoff sim signoff/scofab.toml vco --corner C -j 2 --out build/vco-C-c2` at 2be2159, schematic. Every row is met.

| figure | ss main | ss second | ff main | ff second |
|---|---|---|---|---|
| fmin_mhz (range_low, at most 600) | 236.9 | 249.0 | 410.4 | 397.4 |
| fmax_mhz (range_high, at least 1000) | 1310.9 | 1288.2 | 2020.6 | 2035.7 |
| overlap_pct (band_overlap, at least 5) | 45.1 | 50.9 | 32.3 | 36.4 |
| mid_overlap_mhz (mid_overlap, at least 0) | 68.4 | 76.4 | 74.9 | 87.7 |
| mid_low_mhz (mid_low, at most 600) | 301.6 | 319.9 | 486.0 | 479.0 |
| mid_high_mhz (mid_high, at least 1000) | 1186.1 | 1149.7 | 1845.7 | 1846.9 |
| divider_misses (divider) | 0 | 0 | 0 | 0 |
| kvp_mhz_per_v | 270.6 | 278.4 | 387.8 | 412.9 |
| settle_ns | | 15.9 | | 8.4 |
| drift_span_pct | 2.26 | 3.85 | 1.23 | 8.45 |

The held-code drift at ff rose to 8.45 % (held band 3, 125 C end), against 1.76 % with the first sizing. No row reads it, but the rail margin at ff (267 LSB above) is the row it feeds.

## Span, offset and LSB

We kept the band span, the offset and the DAC's LSB. Each of them is held by a row that a smaller value would lose.

### Offset

The offset sinks raise Kdac against the DAC's current by about 1.8 at tt, because the ring runs on the difference between the DAC current and theirs. Removing them with the DAC's offset lowered by as much would take their own noise (14.0 ps) and most of the offset copies' noise (xos, 7.4 ps) out of the budget. But the sinks also hold the frequency at a held code over temperature. We ran band 2, code 512 at tt with the bias, the DAC and the ring (development decks, schematic, 6382524 and the same ring without xnoffset, the DAC with four vbt copies in xos and xoc):

| offset | -40 C | 27 C | 125 C | span |
|---|---|---|---|---|
| DAC 93 uA, offset sinks 50 uA (as built) | 1016.9 | 1065.4 | 1051.8 | 4.8 % |
| DAC 43 uA, no offset sinks | 942.5 | 1073.9 | 1198.8 | 23.9 % |

At 537 ppm a code the second line is about 440 codes, while a code calibrated into the middle half lies at most 255 codes from a rail, so temperature_tracking would fail. A smaller set of offset sinks takes out a proportionally smaller part of the drift, since their rise is proportional to their current. We therefore kept 50 uA and made the sinks quieter instead (above).

### Span and LSB

A band spans about 0.55 of its code-512 frequency over the codes, and its middle half about 0.27, against band steps of 16 to 18 %. At tt this leaves adjacent middle halves 79 MHz of overlap. A smaller LSB would shrink every middle half in proportion, while the steps stay. The steps are not uniform over the crossings: at ff, 1.89 V and -40 C with high passives, line 1's capacitor steps band 0 to band 1 by about 30 %, and the two middle halves already missed each other there with the 0.5 um mirror, by 7.8 MHz, and now by 31.4 MHz (development decks under "Oscillator rows"). A narrower span would widen that gap, and would also turn the held-code drift into more codes against the rail margin.

The budget gains little from a smaller LSB. The code current flows through the DAC's reference line (xnm 11.2, xnd 8.2, xgd 3.0 and xpr 2.9 ps at tt, 14.4 ps together), so a span of ±20 % in place of ±27 % would lower that part to about 10.7 ps, and quantisation from 2.7 to 2.0 ps. The offset and the ring's mirrors do not scale with the LSB.

### DAC reference

The budget above shows the DAC's own reference line as the next part of the control current: the nfet diode xnd and its copy xnm (w=1 l=2) gave 8.2 and 11.2 ps at tt, because their flicker noise moves every unit together. These devices carry a constant current and sit on no fast path, so they are now 8 um long at the same W/L (w=4), and so is the cascode-gate sink xnv, which shares their gate. At 1/L this is a quarter of their flicker current. The dac bench (`signoff sim signoff/scofab.toml dac --corner C --samples 0 --out build/dac-C`, nominal devices, schematic) gives the same staircase within 0.9 %:

| figure | tt 6382524 | tt aca81d2 | ss 6382524 | ss aca81d2 | ff 6382524 | ff aca81d2 |
|---|---|---|---|---|---|---|
| lsb_na | 42.18 | 42.52 | 37.60 | 37.73 | 47.32 | 47.75 |
| idac_code0_ua | 92.86 | 92.88 | 82.19 | 82.20 | 104.43 | 104.46 |
| idac_code1023_ua | 136.00 | 136.37 | 120.65 | 120.80 | 152.84 | 153.31 |
| dnl_min_lsb (dac_monotonic, at least -1 over mismatch) | -0.020 | -0.021 | -0.018 | -0.018 | -0.026 | -0.025 |
| dnl_max_lsb | 0.123 | 0.124 | 0.069 | 0.070 | 0.174 | 0.174 |
| inl_max_lsb | 0.104 | 0.106 | 0.073 | 0.073 | 0.154 | 0.155 |
| compliance_pct | 0.20 | 0.20 | 0.21 | 0.21 | 0.21 | 0.21 |

The jitter study at tt at a471de3 (`signoff sim signoff/studies/studies.toml jitter --corner tt --out build/jitter-tt`, estimate) gives a total of 179.39 ps: ring inverters 3.48, ring mirrors 35.17, DAC and bias 175.84, pump and Rp 1.43, detector 0.05 and quantisation 2.70 ps, at band 2, code 453, with Kdac 13.29 MHz/uA and an LSB of 0.565 MHz. xnm fell from 11.2 to 7.1 ps and xnd from 8.2 to 5.2 ps, less than the quarter that their flicker current gives, because their white noise stays. The DAC's own devices now give 12.2 ps together against 16.2 ps. The total rose by 3 ps against 6382524, because the bias lines moved with the loop point and Kdac, and the bias is not changed here. The standby bench at aca81d2 gives 328.8, 374.7 and 352.5 uA, a restart of 23.87, 30.34 and 18.79 ns and a wake shift of -0.032, -0.059 and -0.012 % at tt, ss and ff, every row met.

## Open items

- The relock row is met at ss again with the second sizing, but it still rests on the limit cycle after a wake until that is broken in the logic.
- Kvp at tt is 7.1 % above main's with the second sizing. The model bench at tt, the loop bench and the jitter study were not run at this sizing, and the crossings at ff with high passives were not checked again.
- At ss one neighbouring trim's bandwidth read ±28.6 % (ratio 14, band 2, trim 10).
- The ring's duty cycle fell to 47.4 % at tt and its impulse sensitivity's dc part grew, which lifts the pfet devices' and the leg's share of the budget. We have not traced which edge gained.
- settle_ns is 10.7 ns at tt and 15.1 ns at ss. The loop bench, whose model_agreement row depends on the ring's settling, was not run.
- The standby current at ss rose by 78 uA, within the row.
- The jitter study at ss and ff and the mismatch run of the dac bench were not run.

Every relock figure in this note came from the closed-loop testbench with its ring walk 2.3 to 4.4 times its stated 3 ps a cycle (note on the ring's phase walk). These sizes have not been run with the walk as stated.
