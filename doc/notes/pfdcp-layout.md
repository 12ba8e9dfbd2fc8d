# Detector and pump layout

## Design

scofab_pfdcp is drawn by layout/scofab_pfdcp.tcl, which `make layout` runs in batch Magic with the kit's magicrc. It writes build/layout/scofab_pfdcp.gds and .mag. Every transistor, resistor and capacitor comes from the kit's own generators (sky130::sky130_fd_pr__nfet_01v8_draw and the pfet, res_high_po_0p69 and cap_mim_m3_1 procedures). Each device size is drawn once into its own cell and placed with getcell.

A schematic device with nf fingers is drawn as nf single-finger units of the finger width, so the current-source fingers keep the narrow width that their ratios were sized with. Every unit has its gate contact below the channel, and the gate is taken on met1 past the right diffusion, or past the left one in the detector's fb half. Source, drain and gate each drop a met2 stub into the row's channel, where the net has a met3 track. A source on the row's own supply goes straight up to the rail on met1 instead.

The devices stand in rows, and each row is a cell of its own. The nfet rows are placed upside down, so that each faces the pfet row it shares nets with, and the two channels lie side by side between them. A net that reaches more than one row, and every port, has a vertical met4 trunk that joins its tracks. The supply and filter trunks stand right of the rows. Every other trunk stands over the rows on a 0.7 um grid, at the free place nearest the middle of its net's stubs. The pump's pout and nout trunks stand at their steering switches instead, so that their long stretches run in the current source channels.

Tracks in a channel are filled from the left, and a net takes the first track where it is 0.4 um clear of every stretch already there, so nets whose stretches do not overlap share a track. The detector's latch and reset nets are filled first, on the tracks nearest the row. Each row has a tap strip on its outer edge, with a met1 rail that runs to the vdd or vss trunk.

| row | type | devices | units |
|---|---|---|---|
| logic_p | pfet | UP steering switches, detector pfets, then the pump's trim inverters, group enables and cascode gate switches | 76 |
| logic_n | nfet, flipped | detector nfets, DN steering switches, then the pump logic's nfets | 78 |
| source | pfet, l = 1 | UP source fingers and the nmos reference's two source fingers, w = 1.31 | 51 |
| cascode | pfet, l = 0.5 | UP cascode fingers | 51 |
| ncascode | nfet, l = 0.5, flipped | DN cascode fingers (w = 0.655, drawn as 0.66) | 51 |
| sink | nfet, l = 1, flipped | DN sink fingers and the reference's sink fingers | 51 |
| filter | res_high_po | Rp and the dummy branch resistor, at the right end | 2 |
| below the rows | cap_mim_m3_1 | C2 (44 x 45 um) and the dummy branch capacitor (22 x 22 um) | 2 |

The unit counts include the tied-off dummies. C2 and the dummy branch capacitor share one met3 bottom plate (vcm) below the right part of the rows, where there is no logic. The vprop and vdum trunks land on their top plates.

## Matching

- Current-source arrays. The 49 fingers of each array (16 for the fixed group, 1, 2, 4, 8 and 16 for the trim groups, 2 for the reference) are mirrored about the single finger of group 0, so every group has its centroid at the middle of the row. From the centre out, each side holds `r 4 f 3 4 f 2 4 f 3 1 4 f 3 4 f 2 4 f 3 4 f f 4`. The cascode rows repeat the order of their source rows. A dummy finger with every terminal on the rail closes each end of the four arrays.
- Steering switches. The UP switch and its dummy-branch twin (four 4 um fingers each) are placed as d m m d d m m d, and the DN pair (two 3 um fingers each) as d m m d, each group between two tied-off dummies. They stand in the logic rows next to the detector's UP and DN drivers, so that up, upb, dn and dnb stay short.
- Detector latches. In both logic rows the ref half stands left of the reset gate and the UP drivers at the outer end. The fb half and the DN drivers are generated from them as their mirror image: the units in reverse order, source and drain swapped, the gate taken out on the other side and each net renamed to its twin. The nfet row is moved right until its mirror axis meets the pfet row's. A net and its twin take the same track in each channel, the fb side's trunk stands at the mirror image of the ref side's, and rst and rstmid stand on the axis. The two grant nodes cross the axis and cannot share a track, so refgrantb has the track nearest the pfet row and fbgrantb the one nearest the nfet row. The only devices without a twin are the reset NOR's two series pfets. The 12 um devices of the grant stacks are drawn as two 6 um units each, so that the logic rows stay as tall as their 8 um drivers.

Rp and the dummy branch resistor stand side by side. The layout extracts them as res_high_po_0p69, whose model gives 4.05 kOhm at tt where the schematic's res_high_po of the same size gives 3.93 kOhm. Rp is therefore 3 % higher in the drawn block.

## Checks

| check | tool | result |
|---|---|---|
| DRC | Magic, drc(full) | 0 errors |
| DRC | KLayout, kit deck sky130A_mr.drc with feol, beol and offgrid | 0 items |
| LVS | netgen | circuits match uniquely |
| extraction | Magic, capacitance only | 2198 fF in all |

All four come from `signoff run -j 4 signoff/scofab_pfdcp.toml` in the CI run at 818dccd (see Results), where the drc check took 12 s.

The cell is 166.0 x 168.6 um (27,998 um²). The two capacitors take 68 x 45 um of that, below the rows. Moving the nfet row onto the pfet row's mirror axis made it 7.7 um wider.

The extracted wiring is far above the wire loads that the schematic carried until now:

| net | extracted (fF) | former schematic estimate (fF) |
|---|---|---|
| refinb, fbinb | 10.8, 10.7 | 2, 2 |
| refin, fbin | 12.7, 12.8 | 2, 2 |
| rst | 18.3 | 2 |
| refgrantb, fbgrantb | 18.6, 18.4 | 1, 1 |
| up, upb, dn, dnb | 14.6, 14.1, 16.5, 12.8 | 5 each |
| pout, nout | 87.6, 77.7 | 5, 5 |
| vbt | 83.3 | 10 |
| nref | 96.2 | 5 |

Most of a latch node's load is coupling to the neighbouring source and drain strips, stubs and rails. Moving the trunks from the right edge over the rows and sharing tracks took the grant nodes from 89 to 22 fF. Tying supply sources to the rails, giving the latch nets the nearest tracks and facing the nfet rows up took them to 16 and 18 fF. A wider track pitch (1.0 um) did not lower them. Moving the steering switches from the cascode rows into the logic rows took up, upb, dn and dnb from 44 to 67 fF down to 11 to 20 fF, and put 3 fF more on the grant nodes and 17 fF more on pout.

With the fb half drawn as the mirror image of the ref half, every twin pair of the detector's input, latch and reset nets differs by at most 0.5 fF (refseen 11.9 fF against fbseen 12.4 fF). The former drawing took every gate out to the right and filled the tracks greedily, which left refinb at 12.6 fF against 7.5 fF on fbinb and put the step 8 to 10 ps on the UP side (note on the drawn detector's step at the crossings). up and dn still differ, because the UP switches stand in the pfet row and the DN switches in the nfet row.

## Bench

The pfdcp bench of the block's own configuration (signoff/scofab_pfdcp.toml) runs benches/pfdcp.py with `--fixtures --runs 1`. The block then comes from signoff alone, extracted, and the bias, reference buffer, counter, sampler and the ring's input stage around it are fixtures taken from their schematics. The whole sweep is one transient, for the reason given in the note on the cost of the detector and sampler benches. The switch currents are summed over the extracted units of the UP and DN switches, which scofab.pfdcp.switch_probes finds in the netlist by their nets. A unit that the extraction names the other way round counts with the opposite sign.

## Schematic wire loads

The cw_ capacitors are gone from scofab_pfd and scofab_cp, because the drawn block carries its own wiring. The models configuration (signoff/scofab.toml) still simulates these schematics, so the figures of its pfdcp, sampler, loop and model benches move, and so do the crossings and the jitter study. Of these, the sampler and pfdcp benches were run again, on the schematic with the final detector sizes. The sampler bench gives (`signoff sim -j 1 signoff/scofab.toml sampler --corner C --samples 0`, about 2 to 2.5 minutes a corner):

| figure | tt | ss | ff |
|---|---|---|---|
| te0_ps | 37.31 | 44.94 | 34.15 |
| te_step_ps | 0.07 | 0.14 | 0.22 |
| spe_ps | 37.37 | 45.08 | 34.37 |
| pulse_tr_ps | 145.5 | 176.5 | 115.8 |
| te0_margin_ps | 8.20 | 9.64 | 10.99 |
| resolve_ps | 450.3 | 600.7 | 315.9 |

te0_window is met at every corner. With the ten mismatch samples at tt (`signoff sim -j 1 signoff/scofab.toml sampler --corner tt --samples 10`, 21 minutes) te0_ps spans 35.53 to 40.49 ps and spe_ps 36.09 to 40.35 ps, so te0_mismatch and spe_mismatch are met. The pfdcp bench of the models configuration on the schematic with the final sizes (`signoff sim -j 1 signoff/scofab.toml pfdcp --corner tt`, 582 s) gives sign_charge_min_fc 16.04 fC, growth_min_fc 1.36 fC, overlap_ps 0, te_step_ps −3.25, tr_ps 132.7, tr_wide_ps 141.0 and icp_ua 130.7, so detector_sign, detector_monotonic and pfd_exclusive hold there at tt. ss and ff were not run on the schematic. Before the detector was resized, the same bench without wire loads gave, at tt, sign_charge_min_fc 11.26 fC, growth_min_fc 1.96 fC, te_step_ps 0.57, tr_ps 98.1 and tr_wide_ps 119.6 (`signoff sim signoff/scofab_pfdcp.toml pfdcp --corner tt --schematic`).

## Models configuration

The models configuration does not take the drawn block yet. It would need scofab_pfdcp in place of scofab_pfd and scofab_cp in [library] cells and in the cell lists of the loop, model, pfdcp and sampler benches, and a [[cell]] entry with name scofab_pfdcp, layout build/layout/scofab_pfdcp.gds, the three schematics and the block's ports. We tried this in a copy of the configuration with `signoff sim` at tt. The sampler bench stopped at its first run, because its deck instantiates scofab_pfd, which the flat extracted block does not contain. The pfdcp bench stopped in its calibration run, because without `--fixtures` it probes the schematic's switch xcp.xpupm. The loop and model benches also instantiate scofab_pfd and scofab_cp and read the switch names from the pump's schematic, so they were not tried. Each of these benches must first take the block as one cell and find its switches as the fixtures mode does.

A second version of the benches takes the block as one cell and is kept on branch extracted (e6b4dda), out of the netlists and the configuration. There the pfdcp, sampler, model and loop benches all simulate the extracted netlist, the sampler deck instantiates the whole block with the bias, the pump's currents come from a transient deck that holds UP or DN after a reset, and the model's tr is read from the 100 ps points, because the drawn detector's step puts the 10 ps points on the DN side. Its runs (`signoff sim`, extracted block) gave:

| figure | tt | ss | ff |
|---|---|---|---|
| te0_ps (20 to 55) | 21.8 | 25.2 | 20.4 |
| lock and spe (ps) | 68.2, 44.8 | stopped | not run |
| spur (dBc) | −39.1 | stopped | not run |
| model_agreement (%, at most 20) | 60.4 | stopped | not run |
| sampler bench wall (min) | 15.1 | 15.0 | 11.7 |

The loop at ss stopped after its settling run, whose last cycle held no UP pulse, and model_agreement at tt is three times its limit. A replay of the model step with tr from the 100 ps points gave 30.4 %, because the transistor loop returns faster and overshoots, and the cause has not been found. te0 falls by the 12 to 17 ps by which the drawn detector's step lies on the UP side, so it sits at the 20 ps floor at ff. For these reasons the models configuration still simulates the schematics.

## Results

The detector was resized against the extracted loads:

| devices | before (um) | now (um) | reason |
|---|---|---|---|
| cross-coupled nfets xnrx, xnfx | 3 | 6 | regenerate a 10 ps error against 20 fF of wiring on each grant node before rst |
| cross-coupled pfets xprx, xpfx | 2 | 4 | keep the ratio to the nfet pair |
| grant stacks xnrg1, xnrg2, xnfg1, xnfg2 | 6 | 12 | stay at twice the pair, so that its sources sit near ground |
| grant pull-ups xprg, xpfg | 3 | 6 | lift the larger grant node after the arm falls, which takes back part of the longer pulse |

The reset gates, the arm discharge and the grant release followers keep their sizes, so the sampler's te0 copies are unchanged. These were chosen by hand runs of the pfdcp bench's deck at ss on copies of the extracted netlist with the sizes edited, with a few errors each. Doubling the pair and the stacks alone closed the dead zone, but the charge at a 20 ps error grew from 35.8 to 52.7 fC. Stronger followers (w = 4) with a stronger arm discharge (w = 6) left it at 52.6 fC. Doubling the grant pull-ups brought it to 42.6 fC, and the arm discharge at w = 6 gave nothing more.

The mirrored drawing was run in the CI run on a clean clone at 818dccd (`signoff run -j 4 signoff/scofab_pfdcp.toml`, extracted layout, trim 16, N = 12), at the three corners and at the crossings of 1.71 and 1.89 V with −40 and 125 °C with each corner's transistors and passives.

| figure | tt | ss | ff | least over the crossings | greatest over the crossings |
|---|---|---|---|---|---|
| sign_charge_min_fc | 32.76 | 33.95 | 30.41 | 29.58 (tt, 1.89 V, 125 °C) | 39.34 |
| growth_min_fc | 1.08 | 2.29 | 1.25 | −2.31 (tt, 1.71 V, −40 °C) | 2.82 |
| te_step_ps | −2.42 | −2.54 | −1.18 | −2.58 | −1.31 |
| tr_wide_ps | 270.0 | 342.7 | 226.1 | 204.2 | 384.8 (ss, 1.71 V, −40 °C) |
| icp_ua | 132.1 | 114.8 | 144.8 | 112.8 | 152.2 |

detector_sign and detector_monotonic are met at tt, ss and ff, and detector_sign at every crossing. detector_monotonic is missed at tt with 1.71 V and at ss with 1.71 and 1.89 V, all at −40 °C (−2.31, −1.51 and −1.52 fC), where the charge near zero error does not grow steadily (note on the drawn detector's step at the crossings, pending). The whole configuration ended in SIGNOFF OPEN on that row. Lock, lvs, pex, drc and faults passed, and lef, rebuilt and goals are not applicable. The one fault (tests/faults/layout-up-switch-finger.patch) types one finger of the UP steering pair as a dummy, and lvs refuses the patched layout, whose main switch has 12 um and the dummy 20 um against 16 um each. The spec group took 2202 s on four jobs. The block's area figure is 27,998 um².

### Third attempt at the minimum pulse, not in the netlists

Copies of the extracted netlist were run by hand with the pfdcp bench's deck at tt, each without the wiring capacitors of one group of nets. Without the reset path's wiring (rst, the seen nodes and the arms) tr_wide_ps fell from 286 to 98 ps, and rst alone accounted for about 117 ps. The slowest stage was the reset NOR's series pfet pair, an effective 2 um pull-up against 18 fF of rst wiring and 10 um of gates (114 ps at tt against 49 ps on the schematic).

Branch detector2 (87012cf) gives the reset gate a second 4 um series branch with its own middle node, drawn back to back with the first on rst, and widens the ref input's pfet xprb to 3.5 um so that the detector's step does not move to the ref side. `signoff run -j 2 signoff/scofab_pfdcp.toml` there ended in SIGNOFF PASS, with tr_wide_ps 207, 266 and 176 ps and detector_sign 21.72, 1.92 and 24.02 fC at tt, ss and ff on the extracted block. tr is still above 130 ps, and the ss margin of detector_sign is small. The change is not in the netlists, because it moves te0 on the schematic from 37.3 to 43.8 ps at tt (sampler bench), and the models configuration's loop and model benches have not been run with it. A floorplan with shorter reset routes gave 172, 221 and 142 ps in hand runs, but at ss errors of −10 and −5 ps gave no charge, because the DN switch turns the same pulse into less charge than the UP switch.

## Failures

- detector_sign was missed on the extracted block at tt and ss in the first two attempts, and is met at the third. With the same bench on the schematic without wire loads (`signoff sim signoff/scofab_pfdcp.toml pfdcp --corner tt --schematic`) the row is met with 11.26 fC, growth_min_fc is 1.96 fC, te_step_ps is 0.57 and tr_wide_ps 119.6, so the miss comes from the drawn wiring. The detector's step moves to −8.1 ps on the extracted block, and an error of −10 ps falls where both outputs stay low. To find which load does it, we ran the bench by hand at tt on a copy of the extracted netlist of commit 4bcc5a7 (loads within 2 fF of the final ones) without the 178 capacitors on the latch and reset nets (xpfd_ref*, xpfd_fb*, xpfd_rst*). No error up to 50 ps either way then gave any charge. A second copy without the 278 capacitors on up, upb, dn and dnb (44 to 67 fF each, against 5 fF in the schematic) met the row: sign_charge_min_fc 14.88 fC, growth_min_fc 1.19 fC, te_step_ps −5.86, tr_wide_ps 215.6. The minimum pulse is a race between the reset path and the loaded output drivers, and the long routes from the drivers in the logic rows to the steering switches at the end of the cascode rows decide it. The switches now stand next to the drivers, which meets the row at tt. At ss the step still lay at −7.1 ps, and errors of −5 and −10 ps gave no charge. A probe run at ss with a 20 ps error gave the timing. rst rose 162 ps after fbseen fell, so a decision near the step must pass the output stage's low threshold within that time, before the followers lift both grant nodes, and the 20 fF grant nodes slowed the pair too much for that. The fix was to double the cross-coupled pair, the grant stacks and the grant pull-ups (see Results), which meets the row at all three corners.
- The resized detector's minimum pulse is longer on the extracted block. On the probe run the pulse ends only after rst, the arm discharge, the grant pull-up and three output stages, and the doubled latch adds about 70 ps to that chain at tt. tr_wide_ps is 280 ps at tt, 359 ps at ss and 227 ps at ff against 130 ps. The loop and its spur row have not been run with it.
- The kit's generators always draw at the origin (they reset the box before drawing), so the first flat version stacked every device there. Each size is now its own cell, placed with getcell.
- Magic names a cell after the whole path when it is saved with one, and the GDS top cell took that name. The script now changes into the build folder before it saves.
- A via stack on a rail and a one-track trunk broke the met3 and met4 minimum areas. Tracks and trunks are now at least 1 um long, and each rail stack has a 0.6 um met3 pad.
- Making a unit cell changes Magic's edit cell, so the rows were first drawn into the unit cells and came out empty. All unit cells are now made before the first row.
- The first floorplan put every trunk right of the rows and gave every net its own track. The detector's internal nodes carried 85 to 90 fF, and up, upb, dn and dnb 100 to 120 fF.
