# Standby on transistors

In standby the sequencer takes ring_enable low and divider_reset and pump_off high, and holds band, code, gear and trim. On the transistor side en low opens the ring's pass switch, pulls the sink gate vn to vss and the source gate vp to vdd, and holds a1 low, so the ring draws no stage current. The prescaler and counter are held in reset, the pump is off and vprop rests at vcm. The bias stays up, because its enable is tied high inside scofab_pll. The DAC keeps its held code and its current keeps flowing into the ring's input diode and offset sinks, so idac stays at its running voltage and the transconductor stays biased. Wake raises en on a falling edge of the reference and releases the divider on the next rising edge, and the pump follows on the falling edge two cycles after en (notes on the first fb edge and the first count window after a wake). The standby bench releases the divider 10 ns after en, as the sequencer does.

Before this change scofab_pll fed the bias's enable from the ring's `en` pin, so a standby would also have stopped the bias. No output of scofab_ctrl drives the bias, so no pin was added, and the loop bench's deck is unchanged.

## Bench

The standby bench (benches/standby.py, scofab/standby.py) takes the bias, DAC, ring, output buffer, prescaler and counter instances and their wire loads out of scofab_pll itself, each block on its own supply, so the bench follows the top's wiring of the enables. The buffer drives the spine load (0.25 pF, 100 Ω, 0.25 pF). The counter is programmed for N = 13 (P = 6, S = 1), so the modulus control toggles in every count. The DAC is at code 512. The band is the one whose code-512 frequency lies nearest 1 GHz at the corner (2 at tt, 0 at ss, 3 at ff, from the vco bench at tt and its development runs at ss and ff).

One transient per corner runs with trap integration, at least 50 steps a cycle and one thread:

| time (ns) | en and reset | measured |
|---|---|---|
| 0 to 32 | running, started from an unbalanced a1 and b1 | frequency before, from 20 ns, every period within 0.3 % of the mean |
| 32 to 47 | standby | supply current of the bias, DAC and ring from 41 ns, the two halves within 2 % of each other; prescaler and fb edges from 3 ns after en falls |
| 47 to 99 | wake | restart time, the frequency after from 87 ns with the same 0.3 % test, and the ring edges in every whole fb period |

restart_ns runs from en's rising crossing of half the supply at the ring's pin to the start of the first period from which every period up to the end of the run lies within 1 % of the settled period after the wake. The settled window starts 40 ns after the wake, at the row's limit, and ends 52 ns after it. A ring that holds no settled window by then has not restarted, and restart_ns reads 52 ns, the whole window, so the row misses. The frequency after and the count are then not measured, and the wake-shift row has no figure. A standby current whose halves differ by more than 2 % has no settled value, and standby_ua is not printed, so its row fails as not measured while the restart is still judged.

wake_shift_pct is the frequency after over the frequency before, less one. wake_count_first is the ring edges in the first whole fb period after the wake (ring edges on the prescaler's clock, each counted in the fb period it closes), and wake_count_error is the largest difference from N over the whole periods up to 99 ns. A ring that restarted with more than 2N + 1 edges after the wake and no whole fb period stops the bench. A run with fewer than 50 steps in the fastest settled period is made again with the step set from that period. The bench also prints running_ua, the same three supplies over the window before standby.

## Limits

The plan gives no standby budget, so the limits were set from what the wake needs and from the running budgets, before the bench was run.

| row | limit | reason |
|---|---|---|
| standby_current | ≤ 500 µA | The plan budgets 0.4 mW to the bias and 2.5 mW to the ring, DAC and transconductor at 1 GHz, 2.9 mW together. The bias stays up and the plan leaves the DAC and transconductor on, so standby must save at least two thirds of that budget. 500 µA at 1.8 V is 0.9 mW, under a third of 2.9 mW. |
| standby_restart | ≤ 40 ns | The sequencer turns the pump back on two reference cycles after the release, and the ring must be at its held frequency when the proportional path acts again. |
| standby_wake_shift | −0.5 to 0.5 % | One count of the 64-cycle frequency counter is 1.6 %, and a normal wake must match from its first window. 0.5 % is about 9 DAC LSB, which the wake's slew of 1 LSB a cycle takes in under 0.2 µs of the 5 µs relock. |
| standby_divider | 0 edges | The plan holds the divider in reset through standby. |

## Results

Schematic, `signoff sim signoff/scofab.toml standby --corner C --out build/chk3-standby-C` at commit 17e7357, with the follower transconductor and without a footer under the restorer.

| figure | tt | ss | ff |
|---|---|---|---|
| frequency before and after (MHz) | 928.31, 928.30 | 1047.79, 1047.71 | 1005.75, 1005.75 |
| wake_shift_pct | −0.0005 | −0.0074 | −0.0002 |
| restart_ns | 11.42 | 14.40 | 9.82 |
| running_ua (bias, DAC and ring) | 981.9 | 864.4 | 1157.0 |
| standby_ua | 301.7 | 292.2 | 326.9 |
| standby_divider_edges, standby_fb_edges | 0, 0 | 0, 0 | 0, 0 |
| wake_count_first, wake_count_error | 13, 0 | 13, 0 | 13, 0 |

Every row is met at every corner. The bias current does not move through standby, and the DAC current stays at its running value, so the wake only has to recharge vp and vn. The count after the wake was 13 ring edges in each of the three whole fb periods at every corner. No fb or prescaler edge came during standby. The counter and the longer window after the wake (52 ns) raised the run from 117 to 150 s of ngspice CPU to 169 to 221 s.

With the footer of the section below (commit 81cdd34, the former transconductor) the same bench gave 310.0, 312.7 and 326.4 µA in standby and restarts of 11.48, 14.32 and 9.39 ns. Before the footer and the counter (commit 60fa5c5, 40 ns window after the wake) it gave 310.0, 307.8 and 450.1 µA and restarts of 11.45, 14.29 and 9.71 ns at tt, ss and ff.

## Fault

The fault tests/faults/pll-shared-bias-enable.patch feeds the bias's enable from en again, and must fail standby_restart. It is in the configuration with `fails = "spec:standby_restart"`. At 17e7357, applied to a copy of the project, it missed standby_restart at 51.97 ns at tt, with no figure for standby_current or standby_wake_shift. With it applied to a copy of the project at 81cdd34 (`signoff sim signoff/scofab.toml standby --corner tt --out build/fault-tt` in the copy), standby_restart missed at 51.97 ns, the whole window, because the ring was still speeding up at the end of the run. The bias, DAC and ring drew 18.2, 43.8 and 2.1 µA over the standby window, and their sum fell from 66.7 to 61.7 µA between its halves, so standby_ua was not printed and standby_current failed as not measured. The ring's own first edge came 29.7 ns after en rose (after the restorer's early edge at 0.5 ns), and the periods then shrank from 1.98 ns to 1.143 ns at 99 ns, against 1.080 ns before standby, so standby_wake_shift had no figure either. standby_divider stayed met with no edge. Without the patch the same bench met every row (Results above).

The same runs at ss and ff in the copy (`--corner ss` and `--corner ff`) also missed standby_restart at 51.97 ns, with no figure for standby_current or standby_wake_shift and standby_divider met. At ss the standby current fell from 97.1 to 94.2 µA between the halves, the ring's first edge came 21.6 ns after en rose, and its last period was 1.005 ns against 0.944 ns before standby. At ff the current fell from 65.8 to 61.3 µA, the ring's own first edge came 25.5 ns after en rose (after the restorer's early edge at 0.6 ns), and the last periods were still shrinking, at 1.066 ns against 1.017 ns before standby. The three runs took 2.2, 2.5 and 3.2 minutes of wall time at tt, ss and ff.

Before this change the bench stopped on the fault, because only 8 edges lay in its window after the wake (CI run at f181f2f), and signoff's fault check needs the row to go from met to missed.

## The loop deck

The pfdcp bench at tt (`signoff sim signoff/scofab.toml pfdcp --corner tt --out build/pfdcp-tt`) gave the figures it gave before (detector_sign 12.41 fC, detector_monotonic 1.93 fC, pfd_exclusive 0 ps, tr_ps 107.9). A 70 ns run of the loop bench's deck with every block as transistors at tt (band 2, code 512, pump off, divider released at 16 ns, built by scofab.loop.deck in a development script under build/) started the ring at its first edge 1.8 ns in and ran it at 926.6 MHz, and its fb edges came 21.58 ns apart, which is 20 ring periods. vcm, vbn and vbt moved by less than 0.02 mV over the run. It took 311 s of CPU. These runs were made before the restorer's footer.

## Ring nodes floating in standby

With the stage rails cut in standby, only a1 is held, and the other five ring nodes settle between the rails. Without a footer, an operating point at ff with en low (development deck from the ff bench run, under build/dev) gave a2 at 0.59 V and b3 at 0.69 V, so the level restorer's input inverter on b3 conducted from rail to rail, and the ring drew 149.2 µA of the 450.1 µA standby current at ff, against 27.1 µA at tt.

A trial held a3 low and b3 high with two minimum switches. The operating point at ff then gave b3 at 1.49 V and the ring's supply at 70 µA, because an odd ring has no static state with every pair held opposite, and current flows through stage 3's shared source and sink nodes between the two held nodes. The trial was not kept.

A trial put one nfet footer (xnfoot, w=4 l=0.15, gate en_i) under the restorer's two input nfets and two cross-coupled nfets. In standby ra and rb then both go high with no path to vss, and out and outb both go low. The footer is wider than the four nfets above it together (2.84 µm), so the restorer's falling edges barely slow. It sits in the running clock path, so the vco bench was run with it at every corner with the netlist of commit 81cdd34 (`SCOFAB_VCO_WORKERS=1 signoff sim signoff/scofab.toml vco --corner C --out build/vco-footer-C`, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 302.31 | 242.04 | 396.83 |
| fmax_mhz | 1593.5 | 1320.6 | 1990.7 |
| overlap_pct | 36.87 | 44.05 | 33.65 |
| mid_overlap_mhz | 66.14 | 67.15 | 77.35 |
| mid_low_mhz | 367.32 | 306.52 | 472.62 |
| mid_high_mhz | 1451.2 | 1196.6 | 1814.1 |
| divider_misses | 0 | 0 | 0 |
| kvp_mhz_per_v | 306.8 | 332.3 | 315.6 |
| settle_ns | 5.51 | 8.95 | 4.35 |
| duty_pct | 48.40 | 47.23 | 48.87 |
| drift_span_pct | 4.42 | 3.05 | 1.80 |
| wall time (min, one worker) | 14.1 | 14.9 | 15.3 |

Every vco row is met at every corner, and the band edges lie within 0.05 % of the CI run at f181f2f without the footer. The footer is not in the netlist, because it shifted the model's ring fit at tt enough to use up the relock row's margin to the limit cycle across the detector's step (note on the limit cycle after a wake). That margin was judged with the testbench's ring walk 2.3 to 4.4 times its stated step (note on the ring's phase walk), and the footer has not been run again since. With the follower transconductor the ring's floating nodes happen to come to rest where the restorer draws little, and the standby current at ff is 326.9 µA without the footer. The duty cycle at tt fell from 49.1 % (vco design note) to 48.40 %, inside the plan's 45 to 55 % for the buffer. The ring's standby current is now 27.1, 44.6 and 25.5 µA at tt, ss and ff, against 27.1, 39.7 and 149.2 µA without the footer, so ss rose by 4.9 µA while ff fell by 124 µA. It still depends on where the ring stopped, because a2, b2 and the stage nodes float. At tt the bench read 310.0 µA after 15 ns of standby, and development runs without the footer read 318.5 µA after 30 ns and 311.8 µA after 60 ns.

## Not run

- The corner crossings, mismatch and extracted layouts were not run.
- The change to scofab_pll only ties the bias's enable to the supply, which the loop deck already held high through its pin resistor.
