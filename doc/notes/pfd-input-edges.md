# The detector's step at ss and the edges at its inputs

## What failed

CI on the landing at 04098d6 missed loop_correction at ss: one of the ten transistor cycles had no charge of the right sign. The loop bench at ss (`signoff sim signoff/scofab.toml loop --corner ss` at 04098d6, schematic) repeated it. The step run's errors were -147, -89, -6, 58 and 82 ps, and the cycle at -6 ps moved no charge at all, neither UP nor DN. Every other row of the bench was met, and tt and ff met this one.

## Cause

The detector's step is not at zero error on the schematic at ss. On the pfdcp bench of the clean-clone CI run at 696d279, te_step_ps was -3.25, -6.65 and +0.92 ps at tt, ss and ff: at ss an fb edge up to 6.6 ps early gives UP charge, or none where the latch has not decided when rst comes. After the 200 ps step the loop's error crosses zero once, and at ss it crossed at -6 ps, inside that window. It had not before only because of where the crossing fell: vcm from the bias runs the ring at ss 0.9 % faster, which moves the settled phase and the fraction that the transistor cycles start from.

The offset comes from the two input edges and the detector's low-trip input inverters, which were sized to cancel the difference between the reference buffer's edge and the counter's (note on the detector step moved by the edge rates of ref and fb). fb's 20 to 80 % rise at the detector is 147, 169 and 130 ps at tt, ss and ff against 89, 104 and 75 ps for ref (same runs). Since the detector was resized against its drawn wiring the cancellation no longer holds at ss on the schematic. The drawn block's step lies on the other side: te_step_ps 4.32, 2.71 and 8.13 ps at tt, ss and ff on the extracted block (its own configuration, same CI run), 1.9 ps from the +10 ps point that detector_sign judges at ff.

## Attempts

Each was simulated with the pfdcp bench of both configurations (`signoff sim signoff/scofab.toml pfdcp --corner C` on the schematic, `signoff sim signoff/scofab_pfdcp.toml pfdcp --corner C` on the extracted block) on copies of 04098d6 with the sizes changed; the loop bench ran where the bench figures allowed.

| attempt | te_step_ps, schematic tt, ss, ff | te_step_ps, extracted tt, ss, ff | loop_correction at ss |
|---|---|---|---|
| none (04098d6) | -3.25, -6.65, 0.92 | 4.32, 2.71, 8.13 | 1 cycle |
| 1. fb as fast as ref: counter's last inverter 3/1.5 to 5.5/2.75 um, the one before 1/0.5 to 1.5/0.75 | 0.08, -0.08, -0.18 | ff 14.29 (detector_sign -26.2 fC) | met (crossing at -4 ps, 15.1 fC of DN) |
| 2. ref as slow as fb: reference buffer's output 8/4 to 4.8/2.4 um | -1.09, bench stopped, 0.17 | 14.79, not run, 14.67 | not run |
| 3. both faster, their ratio kept: buffer's output 12/6 and input 3/1.5 um, counter's last 4.6/2.3 and the one before 1.5/0.75 um | -3.18, -4.19, -0.80 | 6.24, 5.73, 7.64 | 1 cycle (crossing at -6 ps, no charge) |
| 4. as 3 with the counter's last inverter at 5.5/2.75 um | ss -4.60 | ff 7.70 | not run |
| 5. as 3 with the detector's fb input nfet xnfi 4 to 6 um in the schematic and the layout (DRC and LVS clean) | 1.38, 0.53, 3.85 | 15.02, 15.21, 15.09 (detector_sign -28.7 to -31.9 fC) | not run |

In attempt 2 the slower ref edge's delay moved by 2.4 ps with the detector's state at ss, past the bench's tolerance on the applied error, so the bench stopped. In attempt 3 the loop bench met every row at tt and ff (transistor_hold_error_ps 36.6 and 34.2, step_error_pct 14.7 and 2.4, no wrong sign), and the model bench at tt met every row (relock_us 1.57, budget 62.00 ps); at ss the crossing again fell at -6 ps, where the loop's detector gave no charge although the bench put the step at -4.19 ps, so in the loop the window at ss lies about 2 ps further out than on the bench.

## Result

The extracted block's step lay 8 to 10 ps on the UP side of the schematic's, and it moved about twice as far as the schematic's for the same change at the inputs. Every change that moved the schematic's step at ss by the 4 to 7 ps that the loop needs (attempts 1 and 5) moved the extracted step past +10 ps, and the changes that kept the extracted step below +10 ps (3 and 4) left the window at ss where the loop's crossing falls. So none of the five could be kept with that drawing.

With the detector's halves drawn as mirror images (note on the drawn detector's step at the crossings), attempt 1 holds both, and the counter's last two inverters are now 5.5/2.75 and 1.5/0.75 um. The extracted block's step then lies between −1.2 and −2.6 ps at every corner and crossing that was run, the schematic's at 0.08 and −0.08 ps at tt and ss, and the loop bench at ss meets loop_correction.

The sampler bench drives the detector and sampler from its own edges, without the reference buffer or the counter, so attempts 1 to 4 cannot move its figures; run in attempt 1 at each corner with its ten mismatch samples, it gave the figures of the CI run at 696d279 (te0_ps 37.3, 44.9 and 34.2 ps at tt, ss and ff) and met every sampler row. Attempt 5 changes the detector itself, and the sampler bench was not run on it.
