# Control logic

The logic calibrates the loop, runs its integral path, detects lock and holds the loop through standby. It is one clock domain on the buffered 50 MHz reference, and every flop takes the reference's falling edge, half a period from the rising edges that the detector and sampler compare. The only other clock is fb, which drives the frequency counter's Gray register and nothing else. `scofab_ctrl` is the top that the OpenROAD flow will take, and it contains one instance of each module below.

| module | function |
|---|---|
| scofab_search | frequency counter, band search, slope count |
| scofab_trim | proportional-current trim from the slope count |
| scofab_integ | gear, 21-bit accumulator, first-order sigma-delta, thermometer decoder, frequency aid |
| scofab_integ_step | the next state of the integral path for each sampler decision, worked out ahead of early |
| scofab_lockdet | lock and loss of lock |
| scofab_seq | state machine, band register and move count |
| scofab_regs | eight 16-bit registers on a synchronous bus |
| scofab_ctrl | the top, with the overrides and the divider's program pins |

## Pins

| port | direction | width | scofab_pll pin | in lock | in standby |
|---|---|---|---|---|---|
| reference | in | 1 | ref | clock | clock |
| rst | in | 1 | | low | low |
| fb | in | 1 | fb | 50 MHz | low |
| early | in | 1 | early | dithers | ignored |
| bus_address, bus_write_data, bus_write | in | 3, 16, 1 | | | |
| bus_read_data | out | 16 | | | |
| band | out | 3 | band2 to band0 | held | held |
| therm | out | 31 | therm30 to therm0 | dithered by the sigma-delta | held |
| bin | out | 5 | bin4 to bin0 | dithered by the sigma-delta | held |
| trim | out | 5 | trim4 to trim0 | held | held |
| pump_off | out | 1 | off | low | high |
| ring_enable | out | 1 | en | high | low |
| settle | out | 1 | settle | low | low |
| divider_reset | out | 1 | rst | low | high |
| p | out | 4 | p3 to p0 | N / 2 | N / 2 |
| s | out | 1 | s | N mod 2 | N mod 2 |
| lock | out | 1 | | high | low |
| calibration_failed | out | 1 | | low | low |

The bias's enable is tied high inside scofab_pll, so ring_enable low stops the ring and leaves the bias up. No pin of the logic drives the bias (see the note on standby).

## Frequency counter

- A 9-bit Gray register counts fb edges. Two flops on the reference's falling edge take it into the reference domain, where it is turned back to binary and differenced every 64 reference cycles. Only one bit changes at each fb edge, so a sample caught mid-change reads the old or the new count.
- Nine bits hold up to 511 edges a window (fb at 400 MHz), against 262 at the ring's top frequency with N = 12. The positions wrap, and only their differences are used. The count, distance and slope ports keep their 12 bits.
- In lock the fb edges sit near the reference's rising edge, 10 ns from the sampling edge, so a locked loop reads exactly 64 in every window.
- fb is already divided by N, so the target is 64 fb edges at every N, which is 64·N ring periods.
- The count is matched at exactly 64. It is far when it is off by 4 or more, that is more than 5%.
- A window reopens 4 cycles after every band or code change, and the two synchroniser flops add 2 more cycles of settling.

## Band search and slope

- Each band is counted once at code 512, from band 0 (fastest) to band 7, and the band nearest the target by ratio is kept. Across the target the new count is nearer when the product of the two counts lies on its side of 64². A difference would favour the slower band and can pick one whose middle half misses the target. Ties keep the faster band.
- The product is built serially, one bit of the new count a cycle by shift-and-add, in the 9 cycles after the window closes, while the next band settles and counts. A partial sum above 64² settles the comparison, so the register never holds more than 64². The search therefore ends 9 cycles after the last band's window closes, where it used to end on the same edge.
- The slope is counted over 8 windows (512 cycles) at code 256 and again at code 768. Each count is uncertain by one edge, so the slope of about 128 counts is known to ±2 counts (±1.6%). With one window at each end it would be 16 ± 2 counts, which alone exceeds the trim's ±10% allowance.

## Trim

- The pump runs 16 fixed units plus the trim code, 3.9 µA each. The rule sets the whole current, units = round(Ktrim / slope), and the trim code is units − 16, clamped to 0 to 31.
- N never enters the rule, because the slope is counted in fb edges and is already divided by N.
- Ktrim is 4672, which gives 32 units (trim 16) for a slope of 146 counts. It is held once, in scofab_trim_pkg, and is the median fit of the model bench at tt with the release-two ring (see "Real-number loop model"). The unit testbench of scofab_ctrl sets 4096 for its stub ring.
- The code is found bit by bit from the top by (2·units − 1)·slope ≤ 2·Ktrim, in 5 cycles, with no divider.
- A slope of 2·Ktrim / 33 + 1 counts or more (284 at Ktrim = 4672) fails the test for every trial bit, so the slope is clamped there first and the product is 7 by 9 bits instead of 8 by 12. Every slope from 0 to 4095 gives the code it gave before.

## Integral path and frequency aid

- The integral path is the release-one gear, 21-bit accumulator, sigma-delta and decoder. The sequencer adds a hold, a gear restart, the aid and the finest gear (register 5).
- The next accumulator, gear, residue and code are worked out in one scofab_integ_step for a raise and for a lower, and early (or the counter's direction during the aid) only selects between them. The two outcomes keep their own adders, because early arrives half a cycle before the falling edge (see "Sampler path through the integral adders"). The preset and the selected code share one thermometer decoder in front of the DAC flops.
- The gear halves at each sampler sign change only while the last window matched. In every other cycle of acquisition the integral path is held or aided.
- A missed window starts an aided run at gear 2⁰ in the counter's direction, 32 cycles for each count of error (1 LSB is about 1/32 of a count), with the gear held at 2⁰. The next window opens only after the run. The wake uses 2² while the count is more than 5% off, for 8 cycles a count.
- Stepping for the whole of the next window would move the code by 64 LSB at 2⁰ and 256 LSB (about 12%) at 2² on one reading, past what the proportional path pulls in.
- The aid works on counts of the open ring. Acquisition after a search starts with the pump off, and a missed window in acquire or wake turns the pump off, until a window matches. A count taken with the pump on would hide most of the error, and the loop could then hold fb more than half a period late, where the sampler reads the wrong side (see "Acquisition limit cycle after the frequency aid").
- A window that matches with the pump off leaves at most one count (1.6%) of error. When the pump comes back, the counter stays closed and the integral path held for 32 cycles while the detector pulls the phase in, and the next window is counted with the pump on. The sampler drives the code from gear 2⁰ once that window has matched.
- The proportional path holds any error below about 10% without a slip, so after a normal 20 °C standby the count matches from the first window and the wake is bang-bang from gear 2⁰. The aid and its 2² step act only when the loop slips.

## Lock detector

- Lock is a whole count window that matched, with at least 8 sampler sign changes and the code within ±8 LSB of the window's first code. The sequencer takes the same test as "settled" in acquisition.
- With the jitter budget's noise a locked loop at the finest gear gives about 16 sign changes a window on average, and about 2% of its windows fall below 8. A window counted with the pump on and fb more than 1 ns off lock gives at most a few (see "Lock rule margin").
- The statistics are cleared while the pump is off and while the phase pulls in after it returns.
- Loss of lock is two missed windows running, or the code at 0 or 1023. One miss alone is not taken, so that a single unlucky count cannot send a locked loop back to the aid.

## States

| code | state | pump | ring and divider | integral path | leaves for |
|---|---|---|---|---|---|
| 0 | reset | off | running, divider in reset | loaded with 512 at gear 2⁰ | bias wait one cycle after rst falls, if enabled |
| 1 | bias wait | off | running | held | search after 64 cycles |
| 2 | search | off | running | 512 in each band | slope when every band is counted |
| 3 | slope | off | running | 256, then 768 | trim when both counts are in |
| 4 | trim | off | running | 512 | acquire when the trim code is set (6 cycles) |
| 5 | acquire | off until a window matches, and from a missed window until one matches | running | aided after a miss, held for 32 cycles when the pump returns, bang-bang while matched | locked when settled in codes 256 to 767, move when settled outside them, at a rail, or after 64 windows |
| 6 | locked | on | running | bang-bang at the gear reached | standby on request, acquire on loss of lock |
| 7 | move | off | running | 512, or held if the move fails | slope with the band one step towards the rail, or failed after two moves or past band 0 or 7 |
| 8 | failed | off | running | held at the code that failed | reset (rst or the enable bit) only |
| 9 | standby | off | ring stopped, divider in reset | band, code, gear and trim held | wake when the request drops |
| 10 | wake | on two cycles after the ring's release, off from a missed window until one matches | ring on the falling edge of the state change, divider on the next rising edge | gear 2⁰, held for the first window, then aided (2² while more than 5% off) | acquire when a window matches, move at a rail or after 64 windows |

- A code settled above 512 moves to the faster band (one lower), a code below it to the slower band. After a time-out the direction follows the last missed window of that acquisition (fb slow moves to the faster band), or the code when no window missed.
- Every move repeats the slope count and the trim before acquiring, and the move count is cleared only by a search.
- An accepted write of N sends the sequencer to search from any state but reset, bias wait and failed, and the search clears the move count. Rewriting the same N searches again.
- The pump stays off for two cycles after the ring's release on a wake, because the detector's reference latch has been set through standby and would otherwise give a pulse of a whole reference period.
- settle is high in reset and bias wait only, and it is registered like the other analog pins. It shorts the bias filters' resistors so that the bias lines settle with the diodes' own speed during the wait, and it stays low through standby and wake, because the bias stays up.
- A cold start takes 64 cycles of bias wait, 8 band counts of about 70 cycles and two slope counts of about 520 cycles, about 1670 cycles (33 µs) before acquisition.

## Timing

These are the constraints that the flow's SDC must carry.

- The reference clock has a 20 ns period, and every flop of the reference domain takes its falling edge.
- fb clocks the 18 Gray and binary counter flops alone. It runs at up to 2.45 GHz / 12, about 205 MHz (4.9 ns), at the ring's top frequency at the fast corner with N = 12.
- The Gray register into the first synchroniser flop is an asynchronous crossing. It gets a maximum delay of one fb period and no hold check, so that the bits of one count arrive together.
- early gets an input delay equal to the sampler's resolve time, against the reference's rising edge.
- rst resets the fb domain asynchronously and the reference domain on its next falling edge. It must be released away from a falling edge.

## Registers

The bus is synchronous on the same falling edge. A write takes effect on the edge where bus_write is high, and bus_read_data follows bus_address one cycle later.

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

The overrides replace the pins only. The sequencer runs on underneath, and the read-back shows its own code.

## Programming

N = 2P + S, with the program count P on p3 to p0 and the swallow bit S on s.

| N | output (MHz) | P | p3 p2 p1 p0 | S |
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

## Size

Arithmetic that acts once a window or once a calibration is serial or narrow, and every counter is as wide as its range. The figures below come from `yosys -c flow/module_area.tcl`, which maps each module on its own to sky130_fd_sc_hd at tt (1.80 V, 25 °C) with `dfflibmap` and `abc`, keeps the hierarchy that the RTL asks for as the flow does, and leaves out the cells that the platform does not use. The "before" columns are the same script run on the RTL of commit 8d5b44f, and the "after" columns on commit bd31984. scofab_integ includes its step, and scofab_ctrl is the whole logic. These are Yosys figures, not the flow's.

| module | cells before | cells after | flops before | flops after | area before (µm²) | area after (µm²) |
|---|---|---|---|---|---|---|
| scofab_search | 1475 | 839 | 147 | 129 | 11,454 | 6944 |
| scofab_trim | 372 | 311 | 10 | 10 | 2698 | 2172 |
| scofab_integ_step | 358, twice | 455, once | 0 | 0 | 2236, twice | 2789, once |
| scofab_integ | 1184 | 858 | 73 | 73 | 8815 | 6500 |
| scofab_lockdet | 161 | 161 | 20 | 20 | 1314 | 1314 |
| scofab_seq | 380 | 362 | 48 | 47 | 2845 | 2733 |
| scofab_regs | 257 | 257 | 50 | 50 | 2086 | 2086 |
| scofab_ctrl | 3770 | 2830 | 347 | 328 | 28,346 | 21,602 |

- The 12 by 12 multiply of the band comparison is gone. Its product is built in the slope's sum register over 9 cycles, which costs three flops for the comparison's state and one more bit of the sum.
- The fb counter, its synchroniser, the window's start and count and the best band's count are 9 bits instead of 12, 21 flops fewer.
- The trim's multiply is 7 by 9 bits on the clamped slope. A serial form of the same rule, with the product built up across the five decisions, came out 9% smaller (1971 µm²) but needed 15 more flops, each clocked in every cycle, so the narrow multiply was kept.
- The integral step is built once. The two old copies each held an adder, a subtractor and a thermometer decoder, because the aid can step either way whatever early is. The new step has one adder for the raise and one subtractor for the lower, and one decoder behind the selection serves both and the preset.
- The sequencer's timer is 6 bits, since it never passes 63.

## Verification

The unit testbenches run from `python3 -m pytest -q tests/test_logic.py tests/test_integ.py` in Icarus Verilog 13. Their stimulus is a simple ring, divider and sampler written in the testbench, not the real-number model, so their times are no figure of the loop.

| testbench | covers |
|---|---|
| scofab_search_tb | counts at fb = ref from four phases, at ±1 count, sliding across the sampling edge both ways and at 160 MHz; a ring at 12 and 20 times the reference through a divide-by-N; the flags at 3 and 4 counts either way; the search at four ratios, with the nearest band last, with the bands in the other order, and where difference and ratio disagree; the slope count |
| scofab_trim_tb | every slope from 0 to 4095 against the rule in real arithmetic, rounding, both clamps, and halving units for a doubled slope |
| scofab_integ_tb | the release-one checks, plus aided steps of ±1 and ±4 LSB with the gear held, hold, gear restart and the finest gear |
| scofab_lockdet_tb | the rule's count of sign changes and one fewer, none and 20, codes 8 and 9 LSB off, one and two misses, clear, and both rails |
| scofab_regs_tb | reset values, every N from 12 to 20, six refused values, read-only registers, overrides and the finest gear |
| scofab_ctrl_tb | cold start, refused N, overrides, standby holding every code, wake after 3% and 8% drifts without a search, loss of lock, wake at a rail, N changed while locked both ways, one trim code for one relative slope at N = 12 to 20, two moves into failed, a ring too slow or too fast for every band failing at once in band 0 or 7, and the acquisition time-out; a cold start and the 8% wake each count at least one window with the pump off |

Through every scenario the control testbench also checks that the gear halves only after a matched window, that every aided step goes the counter's way, that lock and the failure flag follow their states, and that the pump is on only in the locked state, in acquire and wake once a window has matched since the last miss (or since the search), and not in the first two cycles of a wake.

- Reset test: `signoff sim signoff/scofab.toml logic --corner tt --out build/logic` gave `reset_unknowns = 0` (RTL in Icarus, 70 output bits read one reference cycle after reset, again after its release and on 200 cycles after that). The reset test alone took 2.0 s wall and 2.4 s CPU. The same command runs the closed-loop logic bench, whose figures are in "Closed-loop logic bench".
- Synthesis: `yosys -p "read_slang rtl/scofab_*.sv; synth -top scofab_ctrl; check -assert; stat"` reads the RTL with no error or warning, infers no latch and passes its check, and gives 2610 generic cells with 328 flops on commit bd31984, against 3442 cells and 347 flops on commit 8d5b44f. Mapped figures per module are in "Size".
- The integral path with its new inputs tied off behaves as before. `make loop-behavioural` wrote the same waveform, sample for sample, with the release-one RTL and with this one (behavioural blocks at tt, 3 min 45 s wall and 2 min 22 s CPU).
- Lean logic on commit bd31984: `signoff sim signoff/scofab.toml logic --out build/logic` gave `reset_unknowns = 0` and `failures = 0` over the 19 closed-loop cases (RTL and models in Icarus, 25.6 s wall), and `python3 -m pytest -q tests` passed 561 tests, the unit testbenches among them.
- The new scofab_integ was proved equal to the one of commit 8d5b44f with Yosys (equiv_make with the internal next-state wires left out of the matching, equiv_simple -seq 3 and equiv_induct -seq 3). All 93 compared signals, the registers and outputs included, were proven.
- The only change the loop sees is the search's 9 cycles. In a development check, the RTL of commit 8d5b44f with the end of its search delayed by 9 cycles gave the same log as the new RTL, line for line, in all 19 closed-loop cases. Without the delay the cases pass as before but differ in their details, because every later window then falls 9 cycles later against the seeded noise. For example the quiet lock at N = 16 locked after 2610 cycles against 2064, in band 3 at code 554 with trim 23 in both.
- `verilator --lint-only` on the RTL gives no error, and only the warning on the port name reference that commit 8d5b44f also gives. The model loop's testbench and the cosimulation wrapper still compile with the RTL unchanged, and no port of scofab_integ, scofab_search or scofab_trim changed.
- The planted fault tests/faults/logic-trim-ratio.patch takes N into the trim rule again, with Ktrim fitted at N = 20. scofab_ctrl_tb then gives trim codes 3 to 14 for N = 12 to 19 against 16, and tests/test_logic.py checks that it stays caught.
