# SCOFAB

SCOFAB is an integer-N clock PLL for the network-on-chip fabric of a SKY130 switch die. It multiplies a 50 MHz reference by N = 12 to 20 to give 600 to 1000 MHz at the root of the fabric clock spine, from one 1.8 V ± 5% supply over −40 to 125 °C. Every analog block is hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, locked in ngspice 45. The control logic is synthesisable SystemVerilog, and real-number SystemVerilog models of the analog blocks, fitted at each corner, close the loop around it in Icarus Verilog 13. Release one (the loop on transistors) is complete, and release two (the logic, the model and the corners) is under way; its open rows are listed below and on the pending list.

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
| en | in | ring enable (the bias enable shares it today, see the pending list) | high | low |
| rst | in | divider reset | low | high |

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

All figures are schematic: every block is a hand-written transistor netlist with junction areas and estimated wire loads, simulated in ngspice 45 with the PDK's models at the corners tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high res and cap) and ff (1.89 V, −40 °C, low res and cap). They come from one whole `signoff run signoff/scofab.toml` on a clean clone (`bash .ci/run`), except where a row says otherwise. Nothing here is from the model or an extracted layout yet.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | lowest frequency, every band (MHz) | ≤ 600 | 393.7 | 356.6 | 474.4 ¹ |
| range_high | highest frequency, every band (MHz) | ≥ 1000 | 1452.7 | 1258.1 | 1736.6 ¹ |
| band_overlap | smallest overlap of adjacent bands (%) | ≥ 5 | 26.9 | 30.0 | 25.9 ¹ |
| mid_overlap | smallest overlap of adjacent middle halves (MHz) | ≥ 0 | 53.7 | 66.7 | 54.1 ¹ |
| divider | ratios 12, 13, 20 miscounted at the ring's top | 0 | 0 | 0 | 0 ¹ |
| detector_sign | smallest charge of the right sign, 10 ps to 1 ns (fC) | ≥ 0 | 25.4 | 24.1 | 23.5 |
| detector_monotonic | smallest growth between neighbouring errors (fC) | ≥ 0 | 1.25 | 2.77 | 3.37 |
| pfd_exclusive | longest UP and DN overlap, 0 to 1 ns (ps) | 0 | 0 | 0 | 0 |
| te0_window | decision point from the detector's step (ps) | 20 to 55 | 30.9 | 37.0 | 28.4 |
| te0_mismatch | the same, 10 mismatch samples at tt (ps) | 20 to 55 | 31.1 to 36.7 | | |
| spe_mismatch | sampler's static phase error, 10 samples at tt (ps) | ≤ 60 | 45.0 worst | | |
| dac_monotonic | smallest DNL, 10 mismatch samples at tt (LSB) | ≥ −1 | −0.72 worst | | |
| lock_typical, lock | largest phase error, ten transistor cycles (ps) | ≤ 100 | 40.2 | 49.1 | 75.4 |
| spe | static phase error, ten transistor cycles (ps) | ≤ 60 | 23.4 | 31.1 | 33.3 |
| power | supply power at 1 GHz (mW) | ≤ 14 | 4.64 | | |
| decision_to_dac | sampler decision to DAC update (ns) | ≥ 9 | 10.30 | 10.30 | 10.27 |
| loop_count | transistor cycles with a wrong fb count | 0 | 0 | 0 | 0 |
| loop_correction | transistor cycles corrected with the wrong sign | 0 | 1 (open) | 0 | 2 (open) |

¹ In that run the vco bench stopped at ff in its divider check, because device bypass left the ff operating point on stale currents and the ring ran at half speed. The tuning table at ff had been measured by then (474.4 to 1736.6 MHz over codes, 1853.0 MHz at the top setting), and its figures are computed here from the bench's log with the bench's own functions. Bypass is now off in that check. A development run of the same ff divider deck with bypass off then held the ring at 1852 to 1853 MHz and counted 12, 13 and 20 right over five fb periods each, which is the ff divider figure given here. A rerun of the whole vco bench at ff after the fix (`signoff sim signoff/scofab.toml vco --corner ff`) gave the same ff figures as this table and met every vco row there.

The ring's middle halves cover 454 to 1342 MHz at tt, and every band spans about ±20% over the DAC codes (tuning curves below). The detector's minimum pulse tr is 208 ps at tt (169 to 220 ps over corners), twice the 100 ps aimed for. The loop's settling run goes from −1192 ps to within 100 ps in about 7 reference cycles at tt and peaks at 158 ps after the 200 ps step (settling run, ring and divider as a fitted model).

Rows of later releases (bandwidth, peaking, calibration, temperature tracking, relock, jitter, spur, model agreement, and the logic and flow rows) have no bench yet and are on the pending list, with every other open item.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The two plots are made by scofab/plots.py from the same run's tuning table and loop waveforms (`make tuning` and `make loop` make them afresh under build/).

## Running it

Two commands serve a fresh machine, from the project's root:

| job | command |
|---|---|
| the closed loop at tt, with its lock transient plotted to build/loop/lock_transient.png | `make setup loop` |
| the tests: pytest, then `signoff run` on each configuration in signoff/ | `make setup check` |

`make setup` installs the Python packages of requirements.txt. The project needs ngspice 45, Icarus Verilog 13, Yosys (with read_slang built in) and the `signoff` command on PATH, and the SKY130 PDK under $PDK_ROOT. `signoff` is the project's sign-off tool: it runs the benches at the corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which the test command prints.

CI (`.ci/run`) installs what it uses and runs `make setup check`. Longer runs are make targets outside CI, whose results are recorded in doc/notes:

| target | runs |
|---|---|
| `make crossings` | the dac, sampler, pfdcp and vco benches at the four crossings of the specification's ranges (signoff/crossings/crossings.toml) |
| `make jitter` | the jitter budget at tt, ss and ff (signoff/studies/studies.toml), an estimate from the ring's impulse sensitivity and .noise |
| `make tuning` | the vco bench at tt and its tuning plot |

## The closed-loop run in CI

CI uses the specification's two-run form for the loop bench. A timed 200 ns run of the whole transistor deck at tt took 617 s of CPU with the default solver (916 MOSFETs at the time), and about 3.5 s for each simulated nanosecond with KLU. A full run from a -1 ns start through settling, 20 held cycles and the 200 ps step needs 1.6 to 2 us, or 95 to 120 minutes a corner, far past the 30 minutes a corner may take. The bench therefore makes these runs at each corner:

- a settling run, with the ring, prescaler and counter as one phase model fitted at that corner to the transistor ring and DAC, and every other block as transistors, from the preset code and a -1 ns error through the 200 ps step. It is made again with twice the cycles if its last 20 cycles before the step do not hold within 100 ps (figures named settle_*, partly model);
- two short runs with every block as transistors, side by side, started in lock at the settled accumulator and gear: five held cycles, and one cycle followed by the 200 ps reference step and five more. Each compared edge is simulated with steps of 5 ps. They give hold_error_ps and spe_ps (with the settling run's, the worse of the two), power_mw, dn_charge_fc, spur_dbc, decision_to_dac_ns, the fb count (count_misses) and the sign of each cycle's correction (wrong_sign_cycles);
- the real-number model loop, fitted at the corner's preset band, from the same start through the same step. step_error_pct is the largest distance between the model's phase error and the transistors' over the five cycles after the step, as a share of the 200 ps step.

The note on the cost of the transistor loop gives the runs and their cost.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; scofab_pll is the top level that the loop bench includes |
| rtl/ | synthesisable SystemVerilog of the control logic (scofab_ctrl and its six modules), with its testbenches in rtl/tb |
| models/ | real-number SystemVerilog models of the analog blocks and the model loop's testbench |
| benches/ | the bench scripts that signoff runs, the d_cosim wrapper, and bench-only behavioural stand-ins |
| scofab/ | the measurement, fitting, loop-equation and deck-building code of the benches |
| signoff/ | the configuration, the locked limits (copies), the pending list, and the crossing and study configurations run outside CI |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | design review table, the plan changes for release two, design and failure notes, plots |
