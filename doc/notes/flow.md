# Logic through the OpenROAD flow

scofab_ctrl goes through the stock OpenROAD flow for sky130hd, from the RTL to a routed and extracted block, by one bench (benches/flow.py, bench `flow`, `make flow`). The bench runs the flow's own Makefile from $FLOW_HOME with DESIGN_CONFIG set to flow/config.mk and WORK_HOME set to a folder inside the bench's run folder, so nothing of the flow is copied into the repository. Synthesis reads the RTL through read_slang. Every OpenROAD step runs on one thread (NUM_CORES = 1).

Once the flow has finished, flow/timing.tcl loads the routed database, the flow's final SDC and its own RCX extraction (6_final.spef) into OpenROAD, defines the slow and fast corners, sets the 5% derate and writes the worst path of each path group at each corner, for setup and for hold. The bench reads the worst setup and hold slack over both corners from that report, and the route violations from the router's DRC report and log. A missing report or log, a section without paths, a slack line that does not parse, a derate other than 0.95 and 1.05, or a router log whose last count differs from its DRC report stops the bench with a failure.

Before the flow, the bench runs the closed-loop testbench into a locked window and dumps the logic there. After timing.tcl, flow/power.tcl reads that window into the routed design and reports the power at both corners, and it lists the routed block's cells by master, from which the bench counts the routed cells (see "Power from switching activity").

## Corners

The flow repairs and times two corners at once (CORNERS = slow fast). The kit's sky130_fd_sc_hd libraries do not reach the specification's corners exactly, so the nearest ones that bracket 1.71 to 1.89 V and -40 to 125 C are used.

| corner | library | supply | temperature | against the specification |
|---|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 V | 100 C | 0.11 V below the lowest supply, 25 C below the hottest point |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V | -40 C | 0.06 V above the highest supply, at the coldest point |

No ss library above 100 C exists in the kit. The slow corner's low supply is taken to cover the last 25 C, but this has not been shown. Synthesis maps to the tt library, as the platform sets.

The derate is set in the SDC (set_timing_derate -early 0.95, -late 1.05), so the flow's own repair sees it, and again in timing.tcl.

## Placement

The core is sized for 40% utilization, and every cell is padded by one site on each side in global and detailed placement. The placement density is not fixed. The flow takes the lowest density at which the padded cells fit and adds 5% of the remaining space to it (0.649 in the run on commit 4ca5d9c and 0.658 in the run on commit 243e861), so the cells are spread over nearly the whole core. The flow's repair works with a setup and hold margin of 0.1 ns.

## Constraints

| item | constraint | reason |
|---|---|---|
| reference | 20 ns clock | every register of the reference domain takes the falling edge |
| fb | 4.9 ns clock | the ring's top frequency at the fast corner with N = 12 (2.45 GHz / 12) |
| early | input delay 0.6 ns max and 0.3 ns min after the rising edge | the sampler's resolve time, 307 to 595 ps over corners on the sampler bench |
| rst, bus inputs | input delay 4 ns after the falling edge | |
| band, therm, bin, trim, pump_off, ring_enable, settle, divider_reset, p, s | output delay 5 ns before the rising edge | the analog pins must settle within 5 ns of the falling edge, well before the next comparison |
| bus_read_data, lock, calibration_failed | output delay 4 ns before the falling edge | |
| fb to reference | max delay 4.9 ns without clock latency, no hold check | only the Gray count crosses, and its bits must reach the first synchroniser stage within one fb period |
| reference to fb | false path | rst clears the fb counter while the divider holds fb still |

Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs loaded with 20 fF.

## Results

The "before" figures come from `signoff sim signoff/scofab.toml flow --corner tt --out build/flow-sim` on the merge of main (4ca5d9c), and the "after" figures from `signoff sim signoff/scofab.toml flow --out build/flow` on commit 243e861, with the lean logic and the clock tree of clkbuf_4. Both are taken from the routed and extracted layout (6_final.odb with its RCX extraction) and timed by timing.tcl at both corners with the 5% derate.

| figure | before | after | worst path after |
|---|---|---|---|
| setup_slack_ns | 0.36 ns | 0.40 ns | regs.forced_code[5] to the output therm[20], reference domain, slow |
| hold_slack_ns | 0.24 ns | 0.20 ns | search.gray_meta[8] to search.gray_sync[8], reference domain, fast |
| route_violations | 0 | 0 | |
| routed_cells | 5384 | 3849 | |
| routed_cells_with_fill | | 12,500 | |
| logic_power_slow_mw | 3.86 mW vectorless | 1.52 mW | |
| logic_power_fast_mw | 5.54 mW vectorless | 2.18 mW | |

The settle output added one flop and its output pin. The flow bench at 84c96ad (`signoff sim signoff/scofab.toml flow`) then gave 0.35 ns of setup slack at slow, 0.23 ns of hold slack at fast, 0 route violations, 3891 routed cells (12,711 with fill) and 1.53 and 2.20 mW.

routed_cells counts every instance of the routed block except the tap cells (837) and the filler and decap cells. It includes the 328 flops, 101 clock buffers, 387 clock inverters, 226 repair buffers and 2 antenna diodes of the run on 243e861. routed_cells_with_fill counts every instance. The fb counter's worst setup slack is 1.58 ns at the slow corner against its 4.9 ns period, and the path from early to the integral path's flops has 5.96 ns of setup slack at the slow corner (a timing of the same database outside the bench).

| item | before | after |
|---|---|---|
| die | 304.1 by 304.1 um | 254.0 by 254.0 um |
| core | 90,149 um² | 62,167 um² |
| cell area without fill | 42,283 um² (47%) | 29,686 um² (48%) |
| tap cells | 1176 (1471 um²) | 837 (1047 um²) |
| registers | 347 | 328 |

## Power from switching activity

The bench makes its own VCD, because benches share no results. It builds the closed-loop testbench (rtl/tb/scofab_ctrl_loop_tb.sv around the models at the plan's nominal figures) in Icarus and runs its quiet lock at N = 20 with six windows and `+dump`. The testbench dumps every port and register of scofab_ctrl from the moment it starts gathering, after lock at the finest gear and 400 cycles of grace, to its last window. This is 429 reference cycles (8.6 us), and the run must pass its own checks and cover at least 300 cycles for the bench to go on.

flow/power.tcl loads the routed database with its SPEF at both corners. The ports take their activity from the VCD through read_vcd. The netlist is flat, so the VCD's register names (integ.therm[22]) cannot reach the flops through read_vcd. The bench works out each register bit's transitions per reference cycle and its duty from the VCD instead, and the script sets them on the Q pin whose net carries that name, looking through the buffers that the flow puts on the output ports. Every register must be matched (328 of 328 in the run on 243e861), or the bench stops. OpenSTA propagates the activity through the gates. fb is taken at 20 ns for the power run, its rate in lock, while timing keeps its 4.9 ns bound.

The power is 1.52 mW at slow and 2.18 mW at fast, 3 to 4.4 times the 0.5 mW that SCOFAB architecture (Budgets) gives the logic at tt. Most of it is paid on every reference edge whatever the logic does. We split it by cell with report_power per instance on the same database and activities.

| part | cells | slow (mW) | fast (mW) |
|---|---|---|---|
| flops, almost all in their own clock pins | 328 | 0.57 | 0.84 |
| clock buffers | 102 | 0.46 | 0.67 |
| inverters, most of them one beside each falling-edge flop | 513 | 0.21 | 0.29 |
| other logic | 2904 | 0.28 | 0.39 |
| total | | 1.52 | 2.18 |

- A flop of the kit costs about 0.04 pJ a cycle in its clock pin at tt, about 2 uW at 50 MHz, whether its data moves or not. The 328 flops alone therefore use more than the budget at both corners.
- The stock clock step (repair_clock_inverters) clones the clock inverter in front of every falling-edge flop, and the tree drives those clones.
- CTS chose clkbuf_16 when left to itself. With 44 of them the run on commit bd31984 gave 1.73 mW at slow and 2.47 mW at fast (0.55 ns of setup and 0.23 ns of hold slack). With clkbuf_4 only, the same logic gives the figures above.
- Meeting the budget needs the clock stopped on the registers that hold still in lock. These are the bus registers, the search and slope registers, the trim and most of the sequencer, about 140 of the 328 flops. A tree of native falling-edge flops, without the per-flop inverters, would save most of the inverters' share. Neither has been tried.

## Runs

Every run was made on one thread, on a machine shared with other work.

| run | settings | detailed route | wall time |
|---|---|---|---|
| stock gcd design of $FLOW_HOME, same Makefile and platform | platform defaults | 154, 112, 116, 20 and 0 violations after passes 0 to 4 | 7 min 2 s |
| development run of scofab_ctrl | density 0.60, no padding, clock nets on met3 and above | 3029, 1818 and 1790 violations after passes 0 to 2, stopped in pass 3 | |
| first bench run | density 0.60, no padding, clock nets from met1 | 3308, 2205 and 1853, stopped in pass 3 at the bench's 45-minute limit | |
| two capped passes on the first bench run's global route | as above | 3308 and 2205 after passes 0 and 1, DRC report written | |
| bench run above | padding of one site, density 0.649 | 2410, 1014, 806, 113, 6 and 0 after passes 0 to 5; one antenna diode, then 13 and 0 | 43 min 32 s, of which the flow took 2604 s |
| bench run with two sites of padding | padding of two sites, density 0.782 | 2415 after pass 0 (7 min 32 s, against 6 min 50 s with one site), stopped by hand in pass 1 | |
| bench run on commit bd31984, lean logic | padding of one site, density 0.658 | 1253 after pass 0, 8 after pass 5 and 0 after pass 6, no antenna diode | 13 min 44 s, of which the flow took 820 s |
| bench run on commit 243e861, clock tree of clkbuf_4 | as above | 1363, 549, 431, 52 and 0 after passes 0 to 4; two antenna diodes, then 13 and 0 | 10 min 36 s, of which the flow took 631 s |

In the bench run detailed routing took 2007 s of the flow's 2604 s. Its six passes took 22 min 38 s, and its pin access took 3 min 48 s, then 4 min 8 s again when the router started over after the antenna diode. The global route step took 291 s, 220 s of it in pin access. Two sites of padding did not shorten pin access (228 s and 245 s) or the first pass, so one site is kept. The run ends within the bench's 45-minute limit with only about 1.5 minutes to spare, and it adds about 44 minutes of one core to a CI run that is already over its budget (see the note on the cost of CI).

With the lean logic the flow is three to four times shorter, with no setting weakened. In the run on 243e861 detailed routing took 468 s of the flow's 631 s, and global routing 77 s. Pin access still runs three times, 57 s in global routing, 67 s at the start of detailed routing and 62 s again after the antenna diodes, about 3 minutes in all against about 12 before. The first two cannot be merged from flow/config.mk, and the third runs only when the router adds diodes. The bench took 10 min 36 s on one thread against 43 min 32 s, and the locked window, the timing and the power run add only a few seconds to the flow.

## Cause of the met1 shorts

The stock gcd design routes clean on this machine with the same Makefile and platform, so the flow and kit files were not at fault. The router's DRC report after two capped passes of the first bench run listed 2205 violations, of which 1629 were met1 shorts. Of these, 1587 were between two signal nets and 40 involved VDD or VSS. They lay in the middle of the rows rather than on the met1 rails, and were spread over the whole met4 strap pitch. Only 18 were over tap cells, and 56 involved a clock net, which is fewer than the clock nets' share of all nets (369 of 5279). The cells under the shorts were mostly the smallest gates, led by nand2_1 (175) and nor2_1 (167), and where a short touched a pin of its own nets it was mostly input A or B of those two cells. There the pin access pads on met1 and the met1 wires passing over them had no room between neighbouring cells. The PDN and rows are the platform's own (met1 followpins, met4 and met5 straps, tap cells every 14 um). At a density of 0.60 the cell area in each tenth of the die width ranged from 23% to 59% of that column.

With one site of padding and the cells spread over the whole core, the first pass left 2410 violations instead of 3308 and the router converged in six passes.

## Failures and fixes

- The path from early through the integral path's adders missed the half cycle by 12.3 ns at the slow corner. The integral path now works out both outcomes ahead of early, which then only selects between them (see the note on the sampler path through the integral adders). With the kit's ripple adder map the fb counter also missed its 4.9 ns period, and the map is now left out.
- The stock clock step (repair_clock_inverters) clones the clock inverter in front of the 324 falling-edge registers, one clone beside each register, and the platform keeps clock nets on met3 and above. With MIN_CLK_ROUTING_LAYER at met1 the first pass left 3308 violations against 3029, so the setting was dropped again.
- Detailed routing did not converge at the platform's placement density of 0.60 (see the cause above). The cells are now padded and spread.
- In a development run of the lean logic the integral step had lost its keep_hierarchy. The flow's synthesis merged the raise and lower adders behind early, and its netlist missed early's half cycle by 1.43 ns at the slow corner before repair. The attribute is back (see the note on the sampler path through the integral adders).
- The router's passes are capped at 20 (DETAILED_ROUTE_END_ITERATION), down from the flow's 64, so that a run that does not converge ends with its violations counted.

## Not run

- No gate-level simulation of the routed netlist, and no equivalence check of it against the RTL.
- No DRC or LVS of the GDS (the flow's `make lvs` fails as installed).
- No timing at ss with -40 C (sky130_fd_sc_hd__ss_n40C_1v60), where cold may be slower than hot at a low supply.
- No power at tt. The flow's corners are slow and fast, and the budget is given at tt, so it is set against both.
- No clock gating and no native falling-edge flops (see "Power from switching activity").
