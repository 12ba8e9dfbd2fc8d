# Pump steering, dummy node and trim

## Design

The pump has cascoded PMOS sources from vbt and cascoded NMOS sinks, each split into a fixed group of 16 units and five binary trim groups. A unit is 3.9 uA, so the current is 3.9 uA x (16 + trim) and trim 16 gives the 125 uA that the loop equations assume. A trim group is switched off at its cascode gates (vdd for the PMOS side, vss for the NMOS side), so the steering switches and their timing are the same at every code. The off input turns every group off, including the fixed one, and vprop then rests at vcm through Rp.

The NMOS reference is made inside the cell: two PMOS units feed two NMOS units, and the sinks mirror those. The sinks therefore copy the PMOS unit, narrow-width shift included.

Each side steers its current between vprop and a dummy node (vdum). The filter is Rp (res_high_po, w = 0.69 um, l = 7.4 um, 4.0 kOhm at tt) in parallel with C2 (cap_mim_m3_1, 44 x 45 um, 4.0 pF), both from vprop to vcm.

| port | direction | note |
|---|---|---|
| up, upb | in | UP main switch is gated by upb, its dummy by up |
| dn, dnb | in | DN main switch is gated by dn, its dummy by dnb |
| trim0 to trim4 | in | binary, trim4 is the MSB, through the cell's own inverters |
| off | in | high turns both sides off |
| vbt, vbcp, vbcn | in | bias from scofab_bias |
| vcm | in | filter return and dummy return |
| vprop | out | pump output and top of the filter |

## What failed and how it was fixed

We met three problems on the way to the first working cell.

- **Dummy follower had no headroom.** We first held vdum at vprop with a five-transistor follower with an NMOS input pair. With vprop near 0.85 V and an nfet_01v8 gate-source voltage near 0.8 V, the tail device had almost no drain voltage, and vdum settled far from vprop. We replaced the follower with a copy of Rp and a 1 pF MIM from vdum to vcm. In lock the two currents cancel on vdum, so it sits at vcm like vprop, and the mismatch current returns to vcm instead of entering the loop filter.
- **UP main switch too weak.** With its gate at 0 V, the PMOS switch source sits only about one threshold above ground (pout near 1.2 V), so a 6 um switch passed about half of the UP current. The steering switches are now 16 um (PMOS) and 6 um (NMOS).
- **Units 12% high.** With a 1.56 um finger, the scaled copy of the 4 um bias device gave 140 uA at trim 16 instead of 125 uA, from the narrow-width shift of the threshold. The finger width was set by simulation to 1.31 um (PMOS) and 0.655 um (NMOS). These runs used a DC sweep of the pump alone with an ideal 10 uA bias stand-in (schematic, tt, 1.71 V).

After the changes the same DC sweep gives 124.8 uA on both sides at vprop = 0.8 V, and 123.1 to 124.9 uA from 0.4 to 1.2 V at 1.71 V. The bench figure icp_ua comes from the growth of UP charge between 500 ps and 1 ns of error in the pfdcp bench (schematic, real bias), and is given in the detector note.

## Bench

The pump is measured in the pfdcp bench behind the detector, with ref from the reference buffer and fb from the counter's own retiming stage, as in the loop. Its steering switches are driven by the detector's output drivers (pfet 8, nfet 4), which replaced drivers of pfet 6 and nfet 3 when the detector's exclusion latch was made faster. The pump cell itself is unchanged. icp_ua and the charge figures at tt, ss and ff, with their runs, are tabulated in the detector note, and the time step the bench holds near each edge is given in the note on the detector bench's time step.

