# SCOFAB

SCOFAB is an integer-N clock PLL for the network-on-chip fabric of a SKY130 switch die. It multiplies a 50 MHz reference by N = 12 to 20 to give 600 to 1000 MHz at the root of the fabric clock spine, from one 1.8 V ± 5% supply over −40 to 125 °C. This is release one: the whole loop as hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with the integral path in SystemVerilog, locking at the typical corner in ngspice 45.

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

The detector's two latches are cross-coupled, so only the first output to rise can pulse. The pump therefore sees one full pulse of |te| + tr for every error, and UP and DN never conduct together. In lock the detector gives one UP pulse a cycle. The sampler's decision point is skewed late by te0 with copies of the detector's own reset gates, so that it follows tr over corners and the DN side acts only during acquisition.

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

`make setup` installs the Python packages of requirements.txt. The project needs ngspice 45, Icarus Verilog 13 and the `signoff` command on PATH, and the SKY130 PDK under $PDK_ROOT. `signoff` is the project's sign-off tool: it runs the benches at the corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which the test command prints.

CI (`.ci/run`) installs what it uses and runs `make setup check`.

## The closed-loop run in CI

CI uses the specification's two-run form for the loop bench. A timed 200 ns run of the whole transistor deck at tt took 617 s of CPU with the default solver (916 MOSFETs at the time, 14,783 time points), and about 3.5 s for each simulated nanosecond with KLU. A full run from a -1 ns start through settling, 20 held cycles and the 200 ps step needs 1.6 to 2 us, or 95 to 120 minutes a corner, far past the 30 minutes a corner may take. The bench therefore makes two runs at each corner:

- a settling run, with the ring, prescaler and counter as one phase model fitted at that corner to the transistor ring and DAC, and every other block as transistors, from the preset code and a -1 ns error through the 200 ps step (figures named settle_*, partly model);
- ten reference cycles with every block as transistors, started in lock at the settled code, which give hold_error_ps, spe_ps, power_mw, dn_charge_fc, decision_to_dac_ns, the fb count (count_misses) and the sign of each cycle's correction (wrong_sign_cycles).

The bench takes about 23 minutes at tt on one core for its runs (see the note on the cost of the transistor loop). The whole of CI is over its budget of 150 core-minutes, mostly in the vco and loop benches, and is listed as open (ci-budget).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; scofab_pll is the top level that the loop bench includes |
| rtl/ | synthesisable SystemVerilog of the integral path |
| benches/ | the bench scripts that signoff runs, the d_cosim wrapper, and bench-only behavioural stand-ins |
| scofab/ | the measurement and deck-building code of the benches |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | design review table, design and failure notes, plots |
