# Bias, first cut

## Design

The bias is a beta multiplier (K = 4, 9 kOhm of res_high_po in the source of the wide device) with a pfet mirror on top. Its nfet diode (w=2 l=1) is the vbn reference and its pfet diode (w=4 l=1) the vbp reference, so both outputs carry the constant-gm current of 10 uA at tt.

The temperature-compensated current on vbt is built in nfet mirrors only, because a follower stacked on a pfet diode has no headroom with pfet thresholds near 1 V (see the note on the CTAT headroom). We proceed as follows:

- A copy of the beta current feeds a wide nfet diode (w=40 l=1, weak inversion) with 88 kOhm across it. The resistor takes Vgs/R, which falls with temperature.
- A second copy feeds the summing node, and an 8/10 copy of the wide diode's current is taken out of it. What is left is 0.2 of the beta current plus 0.8 of Vgs/R, and this flows in a w=4 l=1 nfet diode.
- A 3/2 copy of that current flows in the vbt diode and another in the vbcp diode.

The vbt diode (pfet w=4 l=1) is cascoded by vbcp like every user of vbt, so a cascoded w=4 l=1 copy passes exactly the sum current. An uncascoded copy with 1 V across it passes about 6 % more. The cascode gates come from low W/L diodes (pfet w=1 l=1 at the vbt current, nfet w=0.42 l=1.2 at the vbp current).

The start-up pulls vbp down through an nfet (w=0.42 l=1) whose gate is held high by a weak pfet (w=0.42 l=10) until the vbn current pulls it low. With en low, both input inverters clamp vbp, vbt and vbcp to vdd and vbn and vbcn to vss, the start-up node is held low and the vcm divider is cut off.

vcm comes from a res_high_po divider (0.472 of vdd, 10 uA) and a two-stage buffer: an nfet pair with 10 uA tail and a pfet output stage biased at 40 uA by an nfet sink, Miller compensated (1 pF MIM with 2.7 kOhm in series) and loaded by 3.6 pF of MIM decoupling. Note that vcm follows vdd (0.807 V at 1.71 V).

| port | function | at tt |
|---|---|---|
| vbp | pfet w=4 l=1 gate, constant gm | 10.05 uA |
| vbn | nfet w=2 l=1 gate, constant gm | 10.23 uA (1 V drain) |
| vbt | pfet w=4 l=1 gate, cascoded by vbcp | 10.01 uA |
| vbcp | cascode gate, pfet w=4 l=0.5 | 0.27 V across the source |
| vbcn | cascode gate, nfet w=2 l=0.5 | 0.27 V across the source |
| vcm | buffered divider | 0.850 V |

## Results

All figures are schematic, from development decks in ngspice 45 that are not committed (bias alone, outputs loaded by the reference devices, cascoded where stated). They were taken before the two clamps on the vcm buffer were removed (see the note on vcm convergence). Those clamps are off whenever en is high.

Currents over -40 to 125 C, each corner's process and supply:

| output | tt, 1.8 V | ss, 1.71 V | ff, 1.89 V |
|---|---|---|---|
| vbt (cascoded copy) | 9.78 to 10.02 uA | 8.76 to 8.98 uA | 11.26 to 11.60 uA |
| vbp | 8.05 to 12.39 uA | 7.16 to 10.83 uA | 9.43 to 14.90 uA |
| vbt movement, peak to peak | 2.4 % | 2.4 % | 3.0 % |
| vbcp margin (source Vsd) | 0.23 to 0.33 V | 0.22 to 0.31 V | 0.24 to 0.34 V |
| vbcn margin (source Vds) | 0.20 to 0.38 V | 0.20 to 0.39 V | 0.20 to 0.39 V |

The vbt current peaks near 45 C and falls at both ends, which is the curvature of the two-term sum. Its spread over process is -12 % (ss) and +15 % (ff).

| check | tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| supply current | 160 uA | 161 uA | 162 uA |
| power | 0.289 mW | 0.276 mW | 0.305 mW |
| vcm | 0.8503 V | 0.8075 V | 0.8931 V |
| vcm, sourcing 20 uA | -0.4 mV | -0.5 mV | -0.4 mV |
| vcm, sinking 20 uA | +0.6 mV | +0.7 mV | +0.5 mV |
| supply current with en low | 21 nA | 42 nA | 17 nA |

The power rises with the beta current. At tt it is 0.25 to 0.33 mW over temperature, and with ff process at 1.89 V and 125 C it reaches 0.42 mW, over the 0.4 mW budget at that crossing.

Start-up was checked with supply ramps of 50 ns, 100 us and 1 ms at tt, ss and ff. Every case reaches its final currents, and after the 50 ns ramp vcm is within 0.6 % about 70 ns after the ramp ends. With the start-up nfet removed, the bias stays off at tt and ff on a 100 us ramp, so the start-up is needed. After en is taken low for 10 us and high again, the currents return to their values.

A 20 uA load step on vcm (10 ns edges) moves it by 33 mV at tt, and it settles to 1 mV within 130 ns at every corner, with one overshoot.

## Open points

- With en low, vcm is left floating and drifts up to about 1.3 V, because its clamps were removed.
- The nfet_01v8 model stops with "Vsat not positive" for w=2 l=1 with nf=2 or nf=3, so the mirrors that need those sizes repeat the instance instead.

## Release two

The bias circuit is unchanged. Two things were checked against it:

- The bias is not the slow pole after a DAC step at ss, 1.71 V and -40 C. In a development deck at that crossing (band 3, code steps of 256 and 512, schematic) vbt, vbn and vbcp moved by less than 0.3 mV after each step, while the ring's mirror gate took about 10 ns. The pole was the ring's standby pass switch (see the note on the slow pole).
- The ring now takes five vbn units (50 uA) off its input. The vbn current rises with temperature, and so it cancels most of the ring's own rise at a fixed current. At band 2, code 512 the frequency moved by -4.0 % at -40 C and +0.1 % at 125 C from 27 C (vco bench, `signoff sim signoff/scofab.toml vco --corner tt`, build/f-vco-tt, schematic), against -6.0 % and +4.5 % with three units (the same bench on an intermediate cut of the ring, build/v-vco-tt).
