# SCOFAB

SCOFAB is an integer-N clock PLL for the network-on-chip fabric of a SKY130 switch die. It multiplies a 50 MHz reference by N = 12 to 20 to give 600 to 1000 MHz at the root of the fabric clock spine, from one 1.8 V ± 5% supply over −40 to 125 °C. Every analog block is hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, locked in ngspice 45. The control logic is synthesisable SystemVerilog, and real-number SystemVerilog models of the analog blocks, fitted at each corner, close the loop around it in Icarus Verilog 13 and, for the bandwidth sweep, in Verilator 5.046. Release one (the loop on transistors) is complete. Release two (the logic, the model and the corners) is built with open rows. Of release three, the drawn detector and pump pass their own configuration, and of release four, the logic's flow, the standby bench and the datasheet are in. What is still open is listed below and on the pending list.

## Design

```
ref_in ─► refbuf ─┬──────────────────► scofab_pfd ─ up/dn ─► scofab_cp ─► vprop (Rp ∥ C2 to vcm)
                  │                                                          │ proportional
                  │                                                          ▼
                  ├─► scofab_bbpd ─ early ─► scofab_integ (RTL) ─ code ─► scofab_dac ─ idac ─► scofab_vco ─► scofab_outbuf ─► spine
                  │   (te0 skew,              gear, accumulator,                                    │
                  │    sampler, latch)        sigma-delta, decoder                                  │
                  └─► logic clock                                                                   │
 fb ◄── scofab_counter (P, S, retimed fb) ◄── scofab_prescaler (TSPC 2/3) ◄─────────────────────────┘
 scofab_bias: beta multiplier with start-up; constant-gm (vbn, vbp), temperature-compensated (vbt), cascodes, vcm
```

The loop has two paths. The split-reset detector and the cascoded pump drive Rp ∥ C2 on the ring's proportional input, and that path alone sets the bandwidth. A bang-bang sampler on the same two rising edges feeds a digital integrator whose code steers a 10-bit segmented current DAC into the ring. The integrator removes every frequency error and parks the phase at the sampler's decision point, so the static phase error is that decision point (te0 from the detector's step) and not the pump's mismatch.

The ring has eight bands, chosen by a 3-bit code that the ring decodes into seven thermometer lines of graded MIM capacitors, so that the band centres step by about 17% at every corner. Each band spans about ±27% over the DAC's codes, and its middle half (codes 256 to 767) about ±13%, which leaves 600 and 1000 MHz inside a middle half at every corner and crossing of the specification's ranges.

The detector's two latches are cross-coupled, so only the first output to rise can pulse. The pump therefore sees one full pulse of |te| + tr for every error, and UP and DN never conduct together. In lock the detector gives one UP pulse a cycle. The sampler's decision point is skewed late by te0 with copies of the detector's own reset gates, so that it follows tr over corners and the DN side acts only during acquisition. A cross-coupled nfet pair regenerates the latch's decision before its pfet pull-ups act, which brought tr from 208 ps to about 128 ps at tt.

The control logic (scofab_ctrl) runs on the buffered reference's falling edge. It searches the band with the pump off, counts the ring's slope between codes 256 and 768, sets the pump's trim from it, and acquires with a frequency aid that counts the open ring before the sampler takes over. It declares lock, holds every code through standby, and wakes without a search.

## Pins and registers

The top level scofab_pll carries the analog blocks; its subcircuit line in spice/scofab_pll.spice is the one source of its pin order. The logic's top scofab_ctrl drives the band, DAC, trim, pump-off, ring-enable, divider-reset and ratio pins, and its own pins are tabled in the note on the control logic.

| pin | direction | function | in lock | in standby |
|---|---|---|---|---|
| ref_in | in | 50 MHz reference, through scofab_refbuf | running | running |
| clk_out | out | 600 to 1000 MHz into the spine (0.25 pF, 100 Ω, 0.25 pF) | running | stopped |
| fb, early, ref | out | divided clock, sampler decision and buffered reference, to the logic | running | fb low |
| therm[30:0], bin[4:0] | in | DAC code from the logic, through the DAC's own inverters | dithered by the ΣΔ | held |
| band[2:0] | in | ring band, band 0 fastest | held | held |
| trim[4:0] | in | pump current, its fixed 16 units plus the code | held | held |
| p[3:0], s | in | N = 2P + S | held | held |
| off | in | pump off, vprop rests at vcm | low | high |
| en | in | ring enable, the ring's stop switch only (the bias's enable is tied high inside) | high | low |
| rst | in | divider reset | low | high |
| settle | in | bypass of the bias filters (vbt, vbn, vcm's reference) from the sequencer, high through reset and the 384-cycle bias wait | low | low |

Registers of scofab_ctrl, on a synchronous bus on the reference's falling edge:

| address | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby, 2 band override, 3 code override, 4 trim override | 0x0001 | read, write | enable low holds the sequencer in reset, standby high asks for standby from locked |
| 1 | ratio | 4:0 N | 0x0014 | read, write | a value outside 12 to 20 is refused, the error flag is set and the last good N kept; an accepted write starts a search and clears the flag |
| 2 | band override | 2:0 band | 0x0000 | read, write | drives the band pins while control bit 2 is set |
| 3 | code override | 9:0 code | 0x0200 | read, write | drives the DAC lines while control bit 3 is set |
| 4 | trim override | 4:0 trim | 0x0010 | read, write | drives the trim pins while control bit 4 is set |
| 5 | gears | 3:0 finest gear | 0x000b | read, write | last gear of the halving (2⁻ⁿ LSB); values above 11 are stored as 11 |
| 6 | status | 3:0 state, 4 lock, 5 calibration failure, 6 N refused, 9:7 band, 14:10 trim, 15 count matched | 0x4000 | read | state codes as in the state table |
| 7 | code read-back | 9:0 code, 13:10 gear, 15:14 moves since the search | 0x0200 | read | code is the accumulator's integer part |

Programming of N (N = 2P + S):

| N | MHz | P | p3 p2 p1 p0 | S |
|---|---|---|---|---|
| 12 | 600 | 6 | 0 1 1 0 | 0 |
| 13 | 650 | 6 | 0 1 1 0 | 1 |
| 14 | 700 | 7 | 0 1 1 1 | 0 |
| 15 | 750 | 7 | 0 1 1 1 | 1 |
| 16 | 800 | 8 | 1 0 0 0 | 0 |
| 17 | 850 | 8 | 1 0 0 0 | 1 |
| 18 | 900 | 9 | 1 0 0 1 | 0 |
| 19 | 950 | 9 | 1 0 0 1 | 1 |
| 20 | 1000 | 10 | 1 0 1 0 | 0 |

## Results

Conditions: tt is 1.8 V and 27 °C, ss is 1.71 V, 125 °C with res_high_po and MIM high, ff is 1.89 V, −40 °C with them low. The crossings of these ranges are tabled in the note on the corner crossings. Every transistor figure in this table is schematic: hand-written netlists with junction areas and, for the blocks not yet drawn, estimated wire loads, in ngspice 45. Model figures come from the real-number models in Icarus Verilog 13 and Verilator 5.046, fitted at the corner by the bench itself to the schematic blocks. Every figure in the table comes from one `.ci/run` on a clean clone at commit 6fdbcff (`signoff run -j 8 signoff/scofab.toml` beside `signoff run -j 4 signoff/scofab_pfdcp.toml` on 8 cores), which ended in SIGNOFF OPEN with the jitter row open, and SIGNOFF OPEN for the drawn block's configuration, with detector_monotonic missed at three cold crossings (below).

| row | figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, every band (MHz) | ≤ 600 | 303.2 | 240.9 | 401.6 | schematic |
| range_high | highest frequency, every band (MHz) | ≥ 1000 | 1595.1 | 1318.4 | 2000.7 | schematic |
| band_overlap | smallest overlap of adjacent bands (%) | ≥ 5 | 36.7 | 44.3 | 33.2 | schematic |
| mid_overlap | smallest overlap of adjacent middle halves (MHz) | ≥ 0 | 65.8 | 67.4 | 76.4 | schematic |
| mid_low | lowest frequency inside a middle half (MHz) | ≤ 600 | 368.3 | 305.5 | 477.3 | schematic |
| mid_high | highest frequency inside a middle half (MHz) | ≥ 1000 | 1453 | 1194 | 1825 | schematic |
| divider | ratios 12, 13, 20 miscounted at the ring's top (MHz) | 0 | 0 at 1734 | 0 at 1432 | 0 at 2185 | schematic |
| detector_sign | smallest charge of the right sign, 10 ps to 1 ns (fC) | ≥ 0 | 17.50 | 18.18 | 16.24 | schematic ¹ |
| detector_monotonic | smallest growth between neighbouring errors (fC) | ≥ 0 | 1.71 | 1.95 | 1.46 | schematic ¹ |
| pfd_exclusive | longest UP and DN overlap, 0 to 1 ns (ps) | 0 | 0 | 0 | 0 | schematic |
| te0_window | decision point from the detector's step (ps) | 20 to 55 | 37.3 | 44.9 | 34.2 | schematic |
| te0_mismatch | the same, 10 mismatch samples at tt (ps) | 20 to 55 | 35.5 to 40.5 |  |  | schematic |
| spe_mismatch | sampler's static phase error, 10 samples at tt (ps) | ≤ 60 | 40.3 worst |  |  | schematic |
| dac_monotonic | smallest DNL, 10 mismatch samples at tt (LSB) | ≥ −1 | −0.66 worst |  |  | schematic |
| lock_typical, lock | largest phase error, settling run's last 20 cycles or held transistor run (ps) | ≤ 100 | 47.8 | 96.1 | 50.2 | schematic ² |
| spe | static phase error, the worse of the two runs (ps) | ≤ 60 | 38.1 | 53.8 | 37.0 | schematic ² |
| power | supply power at 1 GHz (mW) | ≤ 14 | 5.02 |  |  | schematic |
| decision_to_dac | sampler decision to DAC update, transistor and settling runs (ns) | ≥ 9 | 10.22 | 10.22 | 10.15 | schematic |
| loop_count | transistor cycles with a wrong fb count, of 10 | 0 | 0 | 0 | 0 | schematic |
| loop_correction | transistor cycles corrected with the wrong sign, of 10 | 0 | 0 | 0 | 0 | schematic |
| spur | reference spur from the held run's edges (dBc) | ≤ −30 at ss | −43.7 | −44.4 | −42.1 | schematic ³ |
| model_agreement | model against transistors after the 200 ps step (% of the step) | ≤ 20 | 16.5 | 17.9 | 3.0 | model and schematic |
| bandwidth_low, bandwidth_high | closed-loop −3 dB point, every N and band, trim ±1 (MHz) | 1.5 to 3 | 1.70 to 2.53 | 1.65 to 2.83 | 1.63 to 2.25 | model |
| peaking | closed-loop peaking, same cases (dB) | ≤ 1.5 | 0.23 | 0.25 | 0.24 | model |
| calibration | cold starts, N = 12 to 20, not locked in a middle half | 0 | 0 | 0 | 0 | model |
| temperature_tracking | smallest distance of the integral code from a rail, ramps to −40 and 125 °C after calibration, worst N (LSB) | ≥ 1 | 297 | 239 | 375 | model |
| relock | wake from standby to within 100 ps after a 20 °C drift, every N from 12 to 20 (µs) | ≤ 5 | 1.56 | 1.74 | 1.92 | model |
| standby_current | supply current of the bias, DAC and ring in standby, code 512, 9 to 15 ns after the ring stops (µA) | ≤ 500 | 351.8 | 347.5 | 372.7 | schematic ⁴ |
| standby_restart | en high to every ring period within 1 % of the settled one (ns) | ≤ 40 | 11.42 | 14.34 | 10.05 | schematic |
| standby_wake_shift | settled frequency after the wake against before standby (%) | −0.5 to 0.5 | −0.0013 | 0.0030 | 0.0020 | schematic |
| bias_start | supply at its value to bias, idac and ring within 0.5 %, 100 µs and 1 µs ramps (ns) | ≤ 7680 | 4851 | 5774 | 4323 | schematic |
| standby_divider | prescaler edges while held in reset through standby | 0 | 0 | 0 | 0 | schematic |
| setup_slack | worst setup slack of the routed logic at the flow's slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.42 | | | extracted layout |
| hold_slack | worst hold slack, same corners and derate (ns) | ≥ 0 | 0.24 | | | extracted layout |
| route_violations | DRC and antenna violations after detailed routing | 0 | 0 | | | layout |
| logic_bench | failed checks of the closed-loop logic bench | 0 | 0 | | | model and RTL |
| logic_reset | logic outputs unknown one cycle after reset | 0 | 0 | | | RTL |

The transistor cycles start from the settling run's node voltages on vprop, vcm, the vcm buffer and the pump's dummy node, and the stand-in ring holds its idac node at the DAC fit's voltage; before these fixes the held cycles at ss drifted from 56 to 105 ps and missed lock and spe (see the note on the start state of the transistor cycles). The trim runs through scofab_trim with one Ktrim of 4672.

¹ The drawn detector and pump are judged on their extracted netlist in their own configuration (below); this is the schematic's figure, without the wire loads that the drawing carries.

² The settling run has the ring and dividers as a model fitted at the corner and every other block as transistors; the held run is all transistors. The settling run ended at 70 cycles and gear 2⁻⁶ at tt, at 40 cycles and gear 2⁻⁷ at ss, and at 50 cycles and gear 2⁻⁸ at ff. At ss its phase error wanders between about 17 and 96 ps, the limit cycle across the detector's step, which leaves lock 3.9 ps inside its limit. The worse figure is the settling run's at every corner.

³ The specification judges the spur at ss on the extracted detector and pump, which release three draws; this is the schematic's figure.

⁴ The figure holds just after the ring stops. The stopped ring's nodes other than a1 float, and leakage moves them towards a state where its level restorer conducts, so after a long standby the current is higher and the row is not met at ff (pending, standby-ring-float).

The ring's middle halves cover 369 to 1454 MHz at tt, and every band spans about ±27% over the DAC codes (tuning curves below). The held code drifts by 3.6% over −40 to 125 °C at tt (vco bench). The ring's proportional transconductor is an nfet follower into res_high_po, so its gm follows 1/R as Rp does, and the bandwidth rows are met at every corner (note on the bandwidth at the slow and fast corners). The vco bench, the model bench's ring runs and the loop bench's preset points take the DAC's output and supply currents at each code from operating points of the transistor DAC into the ring, and drive the ring with them, because the DAC's static devices took most of each time point (note on the cost of the vco bench). The detector's minimum pulse tr is 141 ps at tt and 172 ps at ss on the schematic from the pfdcp bench's 100 ps points, against 208 ps in release one, and longer on the extracted block (below). The jitter budget, an estimate from the ring's impulse sensitivity and .noise, now runs in the model bench at every corner. With RC filters on the bias's vbt, vbn and vcm lines, bypassed by the sequencer's settle output through a bias wait of 384 reference cycles, it gives 62.0, 58.3 and 70.5 ps rms at tt, ss and ff from 10 kHz to 25 MHz against 196.0, 198.3 and 157.2 ps before (model bench of the CI run at 6fdbcff), led by the ring's input diode and offset sinks (54.4 ps at tt). The phase-noise plots below come from the same run. vcm now comes from the bias, not from a divider of vdd (note on the bias filters). Longer channels in the ring's mirror gave 48.3 ps but missed relock at tt and the standby current at ff, so they are kept apart (note on the quiet ring mirrors).

Rows still open (jitter and the spur on the extracted layout) are on the pending list with their best figures and reasons, with every other open item. On a wake the sequencer starts the ring on a falling edge of the reference and releases the divider on the next rising edge, so the first fb edge ends the detector's pulse left from standby, every later fb edge pairs with its own reference edge, and fb stays ahead of the falling edge where the counter samples it. A 20 pF capacitor on vbcp keeps the pump's return from slowing the DAC and the ring. The model bench fits its wake to the whole scofab_pll woken on transistors from a long standby, where the latest fb edge came 1.55, 2.18 and 4.13 ns after its reference edge at tt, ss and ff (wake_fb_late), and every first count window after a wake read 64 (notes on the first fb edge and the first count window after a wake). The closed-loop testbench walks the ring's phase by 3 ps rms a reference cycle at every code and corner, the ring's own share of the noise (note on the ring's phase walk). Every wake at every N from 12 to 20 relocks within 1.92 µs at tt, ss and ff (model, model bench of the CI run at 6fdbcff). The loop can still fall into the limit cycle across the detector's step, because no signal of the zero-error side reaches the logic: 3 of 36 wakes do, with errors up to 64 ps (model, development runs of the closed-loop testbench with the fits of the CI run at 818dccd; pending, lock-limit-cycle). The fitted decision point and retiming and the restorer's footer are kept out of the netlists and the model until the logic breaks the limit cycle (note on the limit cycle after a wake).

The drawn detector and pump (scofab_pfdcp, layout/scofab_pfdcp.tcl, 27,998 µm²) pass DRC in Magic and KLayout, LVS in netgen and extraction in their own configuration, signoff/scofab_pfdcp.toml. The fb half and the DN drivers are drawn as the mirror image of the ref half and the UP drivers, wiring included, and the counter's fb driver gives fb the reference buffer's edge. On the extracted block the detector's step lies between −1.2 and −2.6 ps at tt, ss, ff and each crossing of 1.71 and 1.89 V with −40 and 125 °C, detector_sign is 32.76, 33.95 and 30.41 fC at tt, ss and ff and at least 29.58 fC at the crossings, and detector_monotonic is 1.08, 2.29 and 1.25 fC. detector_monotonic is missed at three cold crossings (−2.31 fC at tt and 1.71 V, −1.51 and −1.52 fC at ss and 1.71 and 1.89 V), where the charge near zero error does not grow steadily (pending, note on the drawn detector's step at the crossings). The minimum pulse is longer than the schematic's (tr_wide_ps 270 ps at tt, pending detector-tr). These come from the CI run at 6fdbcff. The models configuration still simulates the block's schematic, without the drawing's wiring (see the layout note).

The control logic goes through the stock OpenROAD flow for sky130hd on one thread (bench flow), in about 11 minutes. Arithmetic that acts once a window or calibration is serial or narrow, and the integral step is built once (note on the control logic). On the routed and extracted block, timed at ss 1.60 V 100 °C and ff 1.95 V −40 °C with a 5% derate, the worst setup slack is 0.42 ns and the worst hold slack 0.24 ns, and the router leaves no DRC or antenna violation. The block holds 3960 cells without taps and fill, and synthesis gives 334 flip-flops. Its power from the switching activity of 429 locked reference cycles of the closed-loop testbench, read into the routed block by the flow's timer, is 1.53 mW at slow and 2.20 mW at fast, still three to four times the 0.5 mW budget for the logic, mostly in the clock pins of the flops and the clock tree (pending, logic-power). These figures come from the flow bench of the CI run at 6fdbcff.

In standby the ring's en stops it while the bias stays up, because the bias enable is tied high inside scofab_pll. The start bench brings the bias, DAC and ring up from a 100 µs and a 1 µs supply ramp with settle high through the bias wait, and holds every bias output and idac within 0.5 % by its end (row bias_start, 4851, 5774 and 4323 ns at tt, ss and ff in the CI run at 6fdbcff). The standby bench runs the bias, DAC, ring, buffer, prescaler and counter through a stop and a wake at every corner, checks that the counter counts exactly N after the wake, and reads a ring that has not settled by the end of its window as a restart of the whole window (note on standby).

The datasheet, doc/datasheet.md, is generated from a whole CI run by scofab/datasheet.py and gives every row at tt, ss and ff with its limit, its source and the pending reason of every open row. The committed one comes from the CI run at 6fdbcff.

No release check was made at this commit. Neither configuration can stand a release while the pending list holds its open rows and items (detector_monotonic at the crossings for signoff/scofab_pfdcp.toml), and a release run of signoff/scofab.toml takes as long as the whole CI run.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

The three plots come from the CI run on a clean clone at 6fdbcff: the lock plot from its loop bench at tt (schematic, settling run with the fitted ring and dividers on the left), drawn by scofab/plots.py as `make setup loop` draws it, the tuning plot from its vco bench's tuning table at tt (`make tuning` makes it afresh under build/), and the phase-noise plot, an estimate from the ring's impulse sensitivity and .noise, by `make phase-noise` from its model bench at tt (doc/plots holds the ss and ff ones too).

## Running it

Two commands serve a fresh machine, from the project's root:

| job | command |
|---|---|
| the closed loop at tt, with its lock transient plotted to build/loop/lock_transient.png (6.9 minutes on a fresh clone at bb9c6b5 with an empty HOME, nothing else running on 8 cores) | `make setup loop` |
| the tests: pytest, then `signoff run` on each configuration in signoff/ (40 minutes on 8 cores in the CI run at 6fdbcff) | `make setup check` |

`make setup` installs the Python packages of requirements.txt. The project needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys (with read_slang built in), Magic 8.3 and the `signoff` command on PATH, and the SKY130 PDK under $PDK_ROOT. `signoff` is the project's sign-off tool: it runs the benches at the corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which the test command prints.

CI (`.ci/run`) installs what it uses and runs `make setup check`, which runs the drawn block's configuration beside the models configuration. The note on the cost of CI gives the whole run by bench and corner. Longer runs are make targets outside CI, whose results are recorded in doc/notes:

| target | runs |
|---|---|
| `make crossings` | the dac, sampler, pfdcp and vco benches at the four crossings of the specification's ranges (signoff/crossings/crossings.toml) |
| `make phase-noise RUN=<model bench run folder>` | the phase-noise-by-source plot of that corner into doc/plots, from the jitter budget that the model bench ran there |
| `make tuning` | the vco bench at tt and its tuning plot |
| `make flow` | the logic through the stock OpenROAD flow (the flow bench alone, about 11 minutes on one thread) |
| `make layout` | the detector and pump's GDS and .mag from layout/scofab_pfdcp.tcl in batch Magic, under build/layout |
| `make datasheet COMMIT=<commit of the run>` | doc/datasheet.md from the whole signoff run in build/signoff/scofab (RUN= names another run folder) |

## The closed-loop run in CI

CI uses the specification's two-run form for the loop bench. The whole transistor deck (1026 MOSFET instances, parallel devices merged as one instance each) takes about 1.8 s of CPU for each simulated nanosecond at tt with KLU. A full run from a -1 ns start through settling, 20 held cycles and the 200 ps step needs 1.6 to 2 us, or 48 to 60 minutes a corner, past the 30 minutes a corner may take. The bench therefore makes these runs at each corner:

- a settling run, with the ring, prescaler and counter as one phase model fitted at that corner to the transistor ring and DAC, and every other block as transistors, from the preset code and a -1 ns error. It pauses after 40 cycles and every 10 cycles after that, and ends at the first pause where its last 20 cycles hold within 100 ps at gear 2⁻⁶ or finer, or at 80 cycles (figures named settle_*, partly model). It takes no step, because the transistor runs take it;
- a ring check, the transistor deck with the pump held off and the divider running, which gives the ring's frequency in the loop deck at the preset code, so that the start code can be moved by its difference from the oscillator bench;
- two short runs with every block as transistors, side by side, started in lock at the settled accumulator and gear, with vprop, vcm, the vcm buffer's internal nodes and the pump's dummy node at the settling run's voltages for the same point of the reference cycle: five held cycles, and five cycles of a reference that is 200 ps late from its first edge, so that the step is taken at the first compared edge. Together they are the specification's ten transistor cycles. They take a time point every 5 ps from 0.25 ns ahead of each reference source edge to 0.8 ns past it, which holds every compared edge and the pump's current pulse, and a compared edge outside that window stops the bench. They give hold_error_ps and spe_ps (with the settling run's, the worse of the two), power_mw, dn_charge_fc, spur_dbc, decision_to_dac_ns, the fb count (count_misses) and the sign of each cycle's correction (wrong_sign_cycles);
- the real-number model loop, fitted at the corner's preset band, from the held run's first error, held for one cycle and then through the same step. step_error_pct is the largest distance between the model's phase error and the step run's over its five cycles, as a share of the 200 ps step.

The bench took 14.8 to 17.6 minutes of wall time a corner in the CI run at 818dccd, and 23.5 to 27.1 minutes under a load of 14 to 18 on 8 cores in the run at 9946518. The note on the cost of the transistor loop gives the runs and their cost, and the note on the cost of CI the whole run by bench and corner.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; scofab_pll is the top level that the loop bench includes |
| rtl/ | synthesisable SystemVerilog of the control logic (scofab_ctrl and its six modules), with its testbenches in rtl/tb |
| models/ | real-number SystemVerilog models of the analog blocks and the model loop's testbench |
| layout/ | the Magic script that draws scofab_pfdcp from the kit's device generators (`make layout`, into build/layout) |
| benches/ | the bench scripts that signoff runs, the d_cosim wrapper, and bench-only behavioural stand-ins |
| scofab/ | the measurement, fitting, loop-equation and deck-building code of the benches |
| signoff/ | the configuration, the locked limits (copies), the pending list, and the crossing and study configurations run outside CI |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | design review table, the plan changes for release two, design and failure notes, plots |
