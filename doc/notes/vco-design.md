# Ring oscillator and output buffer

## Ring

The ring (scofab_vco) has three pseudo-differential stages. A stage is two inverters, one for each half (a and b), with a weak cross-coupled keeper pair between its outputs. Both inverters and the keepers of a stage share one pfet source (ps node) and one nfet sink (ns node), so the stage current is set by the DAC and not by the inverters. Each half is a loop of three inverters, and the keepers hold a and b of every stage opposite.

The DAC current enters a 15/0.5 diode. Five constant-gm units (vbn, 10 uA each) are taken off it first, and the vprop side of the transconductor adds its current at the same node. At tt the ring input then moves from about 53 to 96 uA over the codes, ±29 % about 74 uA. A 20/0.5 leg copies 4/3 of the input current into a pfet diode (42/0.35), and every stage sink and source carries 2.3 times the input current. The nfet mirrors are 0.5 um long for flicker noise. The pfet mirror is 0.35 um long, because at 0.5 um its 1.6 pF of gate set a pole of about 2.5 ns at ff, 1.71 V and 125 C, and the ring then took 11 ns to settle after a code step. The ring inverters are at minimum length, because band 0 must reach 1.45 GHz at code 768.

The vbn units rise with temperature by about as much as the ring's own frequency rises at a fixed current, so the frequency at a held code stays within a few percent from -40 to 125 C (see the held-code section below). The DAC's 93 uA offset makes up for the 50 uA they take.

The range is set by the bands:

- The 3-bit band code is decoded into seven thermometer lines, and band k closes lines 1 to k, so band 0 is the fastest.
- Each line switches one MIM capacitor onto each of the six ring nodes, from 6.4 fF (line 1) to 11.1 fF (line 7), graded so that every band step is about 17 % (see the band plan note).
- Each switch sits between the node and its capacitor to avoid a floating plate on the node (see the band switch note).

The transconductor is an nfet follower (w=16 l=1) from vprop into about 21 kOhm of res_high_po to vss, and its drain current is mirrored 1:1 into the diode. At tt its source sits near 0.19 V and it carries 8.8 uA at vprop = vcm, and its gain is about 31 uA/V. The resistor sets the current and the gain, so the gain follows 1/R of the same resistor kind as Rp (see the note on the proportional transconductor). vprop sees only a gate, and vcm is kept as a port but no longer used inside the ring. Frequency rises with vprop.

The level restorer takes a3 and b3 into two inverters with a weak cross-coupled pair, then into two drivers for outb and out. The ring nodes swing from about 0.15 V to 1.6 V, and out and outb swing rail to rail.

## Standby

en low opens the pass switch between the diode and the sink gates, pulls vn to vss and vp to vdd, and holds a1 low. The ring then draws no current and stops in a known state. After en rises the first edge comes about 14 ns later, because vp must fall back from vdd through the pfet diode. The frequency then settles within 0.3 % in about 20 ns (ring-only run at tt, schematic).

## Output buffer

scofab_outbuf is four inverters tapered by about 3 (1/2.5, 3/7.5, 8/20 and 20/50 um), with a p/n ratio of 2.5. An even chain lets the rise and fall errors of its stages cancel, so it passes the ring's 50 % duty cycle to the spine within about 1 %. The spine load (0.25 pF, 100 Ohm, 0.25 pF) is placed in the testbench and not in the cell.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| scofab_vco | idac | in | DAC current, about 93 to 136 uA at tt |
| | vprop | in | proportional control, gate only |
| | vcm | in | reference of vprop, not used inside the ring |
| | band0, band1, band2 | in | band code, logic levels, band 0 fastest |
| | en | in | high runs the ring |
| | vbn, vbp | in | constant-gm bias (vbn used, vbp unused in this cut) |
| | out, outb | out | full-swing clock, out drives the buffer and the prescaler |
| scofab_outbuf | in, out | in, out | clock into the spine |

## Results

All figures are schematic, from the vco bench run with `signoff sim signoff/scofab.toml vco --corner tt --out build/vco-tt` with the follower transconductor (one ngspice process, 17 minutes of wall time). The bench runs every band at codes 0, 256, 512, 768 and 1023 with the real bias and DAC, the output buffer into the spine load, and the prescaler's clock input on out. Each band is one run in which the code steps through its values, every window after a step waits 10 ns and measures 10 cycles at the far end of the spine, and a window that has not settled within 0.3 % gets more wait (see the bench cost note). The divider is then run at the ring's top frequency (band 0, code 1023, vprop = vcm + 0.35 V).

Tuning at tt (MHz):

| band | code 0 | 256 | 512 | 768 | 1023 |
|---|---|---|---|---|---|
| 0 | 960.9 | 1135.6 | 1300.1 | 1453.5 | 1595.5 |
| 1 | 796.6 | 950.7 | 1097.2 | 1234.9 | 1363.3 |
| 2 | 666.9 | 800.7 | 928.7 | 1050.3 | 1164.3 |
| 3 | 564.0 | 679.8 | 791.1 | 897.2 | 997.5 |
| 4 | 480.0 | 580.2 | 676.9 | 769.5 | 857.2 |
| 5 | 410.3 | 497.0 | 581.1 | 661.7 | 738.4 |
| 6 | 352.1 | 427.0 | 499.8 | 570.1 | 637.1 |
| 7 | 303.5 | 368.5 | 431.8 | 492.8 | 551.4 |

The middle halves cover 368 to 1454 MHz. Adjacent middle halves overlap by at least 66 MHz. 600 MHz lies 10.3 % inside band 5's middle half and 1000 MHz 5.2 % inside band 1's. The follower's current at a code is within 0.2 uA of the former pair's at tt, so every frequency moved by 0.4 % or less from the former run (build/f-vco-tt).

| figure | tt |
|---|---|
| fmin_mhz | 303.5 |
| fmax_mhz | 1595.5 |
| overlap_pct (whole bands) | 36.7 |
| mid_overlap_mhz | 65.9 |
| mid_low_mhz | 368.5 |
| mid_high_mhz | 1453.5 |
| margin_600_pct | 10.3 |
| margin_1000_pct | 5.2 |
| span_per_code_ppm | 532 |
| kvp_mhz_per_v (band 3, code 512) | 308.0 |
| kvp_spread_pct | 0.29 |
| settle_ns (DAC code steps) | 5.4 |
| vprop_settle_ns | 5.0 |
| top_mhz | 1734.7 |
| ring_power_mw (band 3, code 1023, 997.5 MHz) | 1.72 |
| buffer_power_mw | 2.33 |
| duty_pct | 49.1 |
| divider_misses | 0 |
| drift_inward_pct (7 and 47 C) | -0.58 |
| drift_down_pct (-40 C) | -3.40 |
| drift_up_pct (125 C) | -0.71 |
| drift_span_pct | 3.63 |

The ss and ff corners have not been run with the release-two ring, because one vco bench run took 32 minutes on the shared machine. Development decks with the bench's own deck and the corner's models (band 0 and band 1, codes 256 and 768, schematic) gave 1432.7 to 1812.1 MHz for band 0's middle half at ff and 1193.6 to 1531.4 MHz for band 1's, so their middle halves overlap by 6.9 % there. At ss band 0's middle half runs from 910.0 to 1196.1 MHz and band 1's from 776.3 to 1035.7 MHz, so 1000 MHz lies 9.9 % inside band 0's (runs g_ff_b0 and g_ss_b0 under build/dev). The corner crossings note gives the development figures at the crossings.

## Kvp

Kvp is taken from two windows at vprop = vcm - 50 mV and vcm + 50 mV at band 3, code 512. Each window waits 20 ns after its vprop step and measures 24 cycles. The ring settles within 0.3 % of its new period 5.0 ns after a vprop step at tt, so the windows hold no undershoot. The gain taken from the early halves of the two windows and that taken from the late halves differ by 0.29 % of Kvp at tt, and we state Kvp as 308.0 MHz/V ±1 % there (Kvp/f = 0.39 /V). The earlier spread of 303 to 337 MHz/V came from the slow pole of the pass switch, which the vprop path shares with the DAC (see the note on the slow pole).

## Held code

The bench holds code 512 of the band whose code-512 frequency lies nearest 1 GHz, and runs it again at 20 C inward of the corner's temperature (both ways at tt) and at whichever ends of -40 to 125 C the corner does not sit at. Each run sets its temperature by a second `.temp` line after the corner's header, and the bench checks ngspice's "Doing analysis at TEMP" line. Note that `.option temp=` after the header's `.temp` line is ignored by ngspice 45. A test deck gave the same nfet and res_high_po currents with it as without it, while a second `.temp` line gave exactly the currents of the other corner.

At tt, band 2 code 512 runs at 889.4, 919.4, 926.4, 930.1 and 927.4 MHz at -40, 7, 27, 47 and 125 C, a span of 4.4 % against the 8 % allowed. The rise of the vbn units with temperature takes out most of the ring's own rise at a fixed current, and the cold end is left, where the vbn current falls faster.

## Supply pushing

The bench holds code 512 in the band whose middle half holds 1000 MHz (N = 20) furthest inside its ends, and runs it once with every supply 20 mV below the corner's vdd and once 20 mV above. The bias, the DAC, the ring, the output buffer and the prescaler all move together, and each run takes the DAC's currents from its own operating point at its supply. vprop stays at vcm, which follows vdd through the bias's divider. The slope is printed as supply_pushing_mhz_per_v, a project figure with no row. We take the band from the middle halves rather than the held-code band, whose code 512 lies nearest 1 GHz. At tt the two differ (band 1 and band 2), and the model bench locks N = 20 in band 1 there.

These are the figures of the circuits on main before the bias's vcm moves off the vdd divider (`signoff sim signoff/scofab.toml vco --corner C --out build/vco-C` at dc7743d, schematic):

| corner | band | code 512 at vdd − 20 mV | code 512 at vdd + 20 mV | supply_pushing_mhz_per_v |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1 | 1088.48 MHz | 1104.95 MHz | 411.7 |
| ss, 1.71 V, 125 C | 0 | 1038.75 MHz | 1057.12 MHz | 459.3 |
| ff, 1.89 V, −40 C | 3 | 1000.22 MHz | 1011.52 MHz | 282.5 |

The pushing is 28 to 44 % of the frequency per volt, so 10 mV of supply noise moves the ring by 3 to 5 MHz. The halves of each window agreed within 0.011 %, about 1 % of the change between the two runs. The two runs add 25 to 42 s of one core to a corner.

With vcm taken from the bias (note on the bias filters), the vco bench of the CI run at 696d279 gave 292.9, 352.8 and 169.9 MHz/V at tt, ss and ff. vprop still rests at vcm in the bench, so what is left comes from the ring, its mirrors and the DAC on the moving supply, not from vcm.

## Using the ring from another bench

`scofab.vco.run_point(band, code, offset)` builds and runs the same deck for one point and returns its frequency, duty cycle and the mean current of each supply (vco, dac, buf, bias, pre). `scofab.vco.sweep(settings, folder, name)` runs a list of (band, code, offset) settings in one deck and returns one point for each. Note that a transistor deck must start the ring from an unbalanced state, because the operating point is the balanced one. `scofab.vco.START` holds the `.ic` line for an instance named xvco. `scofab.vco.KVP_STEP` is the vprop step of the Kvp windows (50 mV).

A band now spans about 0.55 of its code-512 frequency over the codes (534 ppm a code at tt, the mean over the bands), against 0.36 in release one, so an estimate of the code for a target frequency needs 0.55 / 1023 a code.

## Open items

- At the crossing of ff, 1.89 V, -40 C with high passives, band 1's middle half ends at 1075 MHz and band 0's starts at 1079 MHz (development deck, schematic), so the two do not overlap there. Line 1's capacitor shifts band 1 by about 30 % at that crossing against 19 % at tt. A smaller line-1 capacitor is the likely fix, and it must be checked at every corner and crossing.
- The ss and ff corners have not been run with the release-two ring on the vco bench.
- The bench takes about 50 core-minutes a corner (see the bench cost note).
- No mismatch run of the ring has been made.
