# The drawn detector's step at the crossings

## What failed

The extracted scofab_pfdcp gave no UP charge for fb 10 to 11 ps late at fast silicon, 1.89 V and 125 °C. Its own configuration judged the block only at tt, ss and ff, and the crossings of the supply and temperature ranges had been run on the schematic alone. With the pfdcp bench at that crossing (`signoff sim signoff/scofab_pfdcp.toml pfdcp --corner ff --at temp=125 --at vdd=1.89` at 7405f55), detector_sign read −9.71 fC and te_step_ps 12.07. At ff itself the +10 ps point was met only because the bench placed it at +10.24 ps, and the bench accepted a placement up to 2 ps from its target.

## Cause

Two things put the step where it was.

- The drawing. Every gate was taken out to the right of its unit, and the channel tracks were filled greedily from the left, so the two halves were mirrored in their devices but not in their wiring. refinb carried 12.6 fF against 7.5 fF on fbinb, refin 14.3 fF against 11.3 fF, refarm 14.4 fF against 11.1 fF, and refin and refinb ran side by side with 3.4 fF between them (1.1 fF on the fb side). The ref half was slower, which moved the step 8 to 10 ps to the UP side of the schematic's.
- The edges. The reference buffer drives ref with a 20 to 80 % rise of 106 ps at tt, while the counter's 3 µm driver gives fb 186 ps (extracted block's bench). The detector's low-trip input inverters were sized to cancel that difference on the schematic at tt, and the cancellation moves with the supply, the temperature and the input chain's wiring. The step therefore ran from −2.7 ps (ss, 1.71 V, −40 °C) to +12.1 ps (ff, 1.89 V, 125 °C) over the crossings.

A symmetric drawing alone did not mend it. With the wiring mirrored the step went to the other side: −14.8 ps at tt, −3.8 ps at ff, 1.89 V and 125 °C, and no DN charge at −10 ps at ss, 1.71 V and −40 °C.

## Fix

- The bench. The pfdcp bench first runs the sweep up to the two 10 ps errors, which gives the cycles before them exactly as the whole sweep does, and places the two errors by how far they landed from their targets. They must then be met within 0.1 ps at the detector's pins. Any error still outside its tolerance is run again in a short run after the cycle that comes before it, up to three times. The detector and pump configuration judges detector_sign and detector_monotonic again at the crossings of 1.71 and 1.89 V with −40 and 125 °C at each corner (rows detector_sign_crossings and detector_monotonic_crossings), fifteen extracted runs in all.
- The drawing. The fb half and the DN drivers are generated from the ref half and the UP drivers as their mirror image, with each gate taken out on the other side. The nfet row is moved so that both logic rows share the mirror axis. A net and its twin take the same channel track, the fb side's trunk stands at the mirror image of the ref side's, and rst and rstmid stand on the axis. The two grant nodes cross the axis and cannot share a track, so the ref grant takes the track nearest the pfet row and the fb grant the one nearest the nfet row. The pump's pout and nout trunks stand at their steering switches, so that their long stretches run in the current source channels and not under the fb grant node, which they had loaded by 2.6 fF. Every twin pair of the latch, reset and input nets now differs by at most 0.5 fF.
- The edges. The counter's fb driver is 5.5/2.75 µm and the inverter before it 1.5/0.75 µm, so fb's edge matches the reference buffer's on its larger load. This is the first of the five attempts in the note on the detector's step at ss, which the old drawing could not take.

## Attempts

Development runs of `signoff sim signoff/scofab_pfdcp.toml pfdcp` on the extracted block of each drawing (te_step_ps in ps, detector_sign in fC).

| drawing | tt | ff | ff, 1.89 V, 125 °C | ss, 1.71 V, −40 °C |
|---|---|---|---|---|
| as at 7405f55 | 4.32 | 8.16 | 11.42, sign −5.80 | −2.71, growth −5.05 |
| mirrored, grant nodes 1.35 fF apart | −15.51 | −7.63 | −7.34 | sign −49.16 |
| mirrored, grant nodes balanced | −14.79 | not run | −3.80 | sign −49.03 |
| as above, with the counter's faster fb driver | −2.42 | −1.18 | −1.32, sign 30.05 | −2.50, sign 39.34 |

Balancing the grant nodes by 1.6 fF moved the step by 0.7 ps at tt and 3.5 ps at ff, 1.89 V and 125 °C. Most of the step came from the edges, and the faster fb driver brought it to −1.2 to −2.6 ps at every corner and crossing that was run.

## Results

In the CI run on a clean clone at 818dccd the extracted block's step lay between −1.18 and −2.58 ps at tt, ss, ff and all twelve crossings, detector_sign was at least 29.58 fC everywhere, and the models configuration met loop_correction at tt, ss and ff with the schematic's step at 0.08, −0.08 and −0.18 ps at tt, ss and ff (pfdcp bench). The layout note gives the whole table.

detector_monotonic_crossings is missed at three cold crossings: −2.31 fC at tt and 1.71 V (from +10 to +20 ps), −1.51 fC at ss and 1.71 V (from +20 to +50 ps) and −1.52 fC at ss and 1.89 V (from +10 to +20 ps), all at −40 °C. There neither the pulse nor its charge grows steadily near zero error. At ss and 1.89 V the UP output is 323, 358, 340 and 413 ps wide at +10, +20, +50 and +100 ps, and the UP switch passes 43.2, 41.6, 46.8 and 49.5 fC in those cycles. The old drawing missed the same row at ss and 1.71 V by −5.05 fC. The cause is not found yet, and the row stays on the pending list beside the slow reset path (detector-tr).
