# Blocks at the corner crossings

The three corners of the specification pair slow transistors with a high supply margin and hot silicon, and fast transistors with cold silicon. The crossings below take the other pairings of the same ranges, and they set the ends of the ring's band plan. They are run outside CI, from the crossings configuration, with the benches and cells of the project's own configuration.

| crossing | process | supply | temperature | res_high_po and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

## Ring

The vco bench itself has not been run at the crossings with the release-two ring, because one run took 32 minutes of wall time on the shared machine. The figures below come from development decks built by the bench's own deck generator (scofab.vco.deck) with each crossing's models, the real bias, DAC, ring, buffer and prescaler load, 12 ns after each step and 12 cycles a window (schematic). They cover the end bands, where the review found the failures.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| band 0 middle half (MHz) | 922.2 to 1144.3 | | | 1079.2 to 1374.9 |
| band 1 middle half (MHz) | 757.9 to 953.1 | | | 829.6 to 1075.3 |
| band 6 middle half (MHz) | | 565.0 (code 256), 675.7 (code 512) | 537.3 to 733.2 | 338.0 to 433.2 |
| band 7 middle half (MHz) | | 495.6 to 687.0 (594.2 at code 512) | 471.7 to 647.5 | 287.7 to 368.7 |
| 1000 MHz inside band 0 or 1 | 8.5 % (band 0) | | | 7.5 % (band 1) |
| 600 MHz inside band 7 | | 14.5 % | 7.9 % | |
| band 0 and 1 middle halves | overlap 3.4 % | | | gap of 0.4 % |
| longest settling after a code step | 5.8 ns | 7.6 ns | 6.5 ns | 6.6 ns |

At ff_passives_high bands 3 and 4 give 537.1 to 706.5 and 445.6 to 587.8 MHz, so 600 MHz lies 11.7 % inside band 3's middle half there (run g_fph_b3). At ff_hot_low bands 2 and 3 give 939.8 to 1270.1 and 828.7 to 1127.6 MHz, so 1000 MHz lies 12.8 % inside band 3's (run g_ffh_b2). At ss_cold band 3 gives 527.0 to 672.5 MHz and band 4 445.9 to 571.7 MHz, so 600 MHz lies 12.1 % inside band 3's (runs g_ssc_b3 and g_ssc_b4).

At ss_cold release one had 1000 MHz only 55 MHz inside band 0's middle half, and at ff_hot_low its lowest middle half started at 651 MHz. Both ends now hold with the 3 % margin. ff_passives_high leaves a gap between the middle halves of bands 0 and 1, because line 1's capacitor shifts band 1 by about 30 % there against 19 % at tt (vco design note, open items). This is not mended yet.

The settling at ff_hot_low is given after the pfet mirror of the ring was shortened to 0.35 um. With the 0.5 um mirror the same deck took 10.1 ns after a 512-code step and 15.3 ns after a band and code step, because of a pole of about 2.5 ns at the pfet mirror's gate (vp).

Runs: build/dev decks named e_ssc_b0 (ss_cold), e_ffh_b7 (ff_hot_low), g_spl_b7 (ss_passives_low), s_fph_b7 and g_fph_b0 (ff_passives_high).

## DAC

Each figure comes from the dac bench, `signoff sim signoff/crossings/crossings.toml dac --corner C` (build/x-dac-C, schematic), and the tt column from `signoff sim signoff/scofab.toml dac --corner tt --samples 0` (build/f-dac-tt). The DAC feeds the ring's input with the ring stopped.

| figure | tt | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| dnl_min_lsb | -0.020 | -0.020 | -0.019 | -0.019 | -0.023 |
| dnl_max_lsb | 0.124 | 0.163 | 0.098 | 0.124 | 0.161 |
| inl_max_lsb | 0.106 | 0.137 | 0.092 | 0.114 | 0.138 |
| carry_spread_lsb | 0.0028 | 0.0004 | 0.0006 | 0.0007 | 0.0076 |
| idac_code0_ua | 92.84 | 81.18 | 103.09 | 120.45 | 74.04 |
| idac_code512_ua | 114.44 | 99.57 | 127.28 | 148.46 | 91.30 |
| idac_code1023_ua | 135.99 | 117.93 | 151.42 | 176.41 | 108.53 |
| lsb_na | 42.18 | 35.93 | 47.24 | 54.70 | 33.71 |
| compliance_pct | 0.20 | 0.29 | 0.26 | 0.35 | 0.25 |
| wall, CPU (min) | 3.6, 3.4 | 2.1, 2.0 | 1.5, 1.5 | 1.7, 1.6 | 5.8, 5.8 |

The DAC stays monotonic with nominal devices at every crossing. Its current follows the vbt reference, which takes 0.8 of its current from Vgs over a res_high_po resistor, so the passives move it most: low passives raise the code-512 current by 30 % and high passives lower it.

## Detector, pump and sampler

Each figure comes from `signoff sim -j 1 --samples 0 signoff/crossings/crossings.toml pfdcp` or `sampler` at the crossing, and the corner columns from the same benches of signoff/scofab.toml (schematic). tr_wide_ps is tr taken from the ±100 ps points, where a 10 ps error is not yet fully resolved.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| tr_wide_ps | 127.6 | 150.4 | 101.8 | 187.5 | 107.4 | 146.2 | 102.2 |
| te_step_ps | -3.41 | -0.63 | 0.04 | -12.43 | -1.95 | -0.65 | -0.10 |
| icp_ua | 130.7 | 116.6 | 146.2 | 115.9 | 145.5 | 163.3 | 107.5 |
| sign_charge_min_fc | 12.41 | 0.00 | 13.93 | 0.00 | 11.01 | 0.00 | 10.31 |
| growth_min_fc | 1.93 | 2.38 | 1.94 | 0.73 | 3.46 | 3.30 | 1.42 |
| overlap_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| te0_ps | 38.7 | 46.1 | 34.6 | 54.1 | 32.6 | 46.1 | 34.6 |
| spe_ps | 37.8 | 44.9 | 34.0 | 53.0 | 32.6 | 44.9 | 34.0 |

What misses there is listed on the pending list (detector-tr) and not yet mended:

- At ss and at the slow crossings a -10 ps error (fb first) gives no charge, so sign_charge_min_fc reads 0.00 fC. The charge is zero from -9.7 to -1.6 ps at ss, and DN returns by -19.7 ps.
- At ss_cold the detector's step sits at -12.4 ps, and fb-first errors of 1 to 5 ps give UP, the wrong sign.
- tr exceeds 130 ps at ss and at ss_cold.
- te0 at ss_cold is 54.1 ps, 0.9 ps inside its 55 ps limit.

