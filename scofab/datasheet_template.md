# SCOFAB datasheet

${provenance}

## Design

SCOFAB is an integer-N clock PLL for the network-on-chip fabric of a SKY130 switch die. It multiplies a 50 MHz reference by N = 12 to 20 to give 600 to 1000 MHz at the root of the fabric clock spine, from one 1.8 V ± 5% supply over −40 to 125 °C. The analog blocks are hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The control logic is synthesisable SystemVerilog, and real-number SystemVerilog models of the analog blocks close the loop around it for calibration, bandwidth and long runs.

```
ref_in ─► refbuf ─┬──────────────────► scofab_pfd ─ up/dn ─► scofab_cp ─► vprop (Rp ∥ C2 to vcm)
                  │                                                          │ proportional
                  │                                                          ▼
                  ├─► scofab_bbpd ─ early ─► scofab_ctrl (RTL) ─ code ─► scofab_dac ─ idac ─► scofab_vco ─► scofab_outbuf ─► clk_out
                  │                          search, trim, integral                               │
                  └─► ref (logic clock)      path, lock, registers                                │
 fb ◄── scofab_counter (P, S, retimed fb) ◄── scofab_prescaler (TSPC 2/3) ◄───────────────────────┘
 scofab_bias: beta multiplier with start-up, constant-gm and temperature-compensated currents, vcm
```

The loop has two paths. The split-reset detector and the cascoded pump drive Rp ∥ C2 on the ring's proportional input, and that path alone sets the bandwidth. A bang-bang sampler on the same two rising edges feeds the digital integral path, whose code steers a 10-bit segmented current DAC into the ring. The integral path removes every frequency error and parks the phase at the sampler's decision point, so the static phase error is set by that point and not by the pump's mismatch.

The ring is a three-stage differential current-starved ring with eight bands of switched MIM capacitors. Each band spans about ±27% over the DAC codes, and the band search leaves the code in the middle half of its band (codes 256 to 767). The logic runs on the falling edge of the buffered reference, half a period away from the edges that the detector and sampler compare.

## Conditions

Every row is judged at these corners. Mismatch rows run with fixed seeds at tt.

${conditions}

## Pins

The pin order is that of the scofab_pll subcircuit line in spice/scofab_pll.spice, from which this table is generated. The control pins are driven by scofab_ctrl, the logic's top level.

${pins}

The feedback ratio is N = 2P + S:

${ratios}

## Registers

The registers of scofab_ctrl sit on a synchronous bus clocked by the reference's falling edge. A write takes effect on the edge where the write strobe is high, and read data follows the address one cycle later.

| address | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby, 2 band override, 3 code override, 4 trim override | 0x0001 | read, write | enable low holds the sequencer in reset, standby high asks for standby from lock |
| 1 | ratio | 4:0 N | 0x0014 | read, write | a value outside 12 to 20 is refused, the error flag is set and the last good N is kept, and an accepted write starts a band search and clears the flag |
| 2 | band override | 2:0 band | 0x0000 | read, write | drives the band pins while control bit 2 is set |
| 3 | code override | 9:0 code | 0x0200 | read, write | drives the DAC lines while control bit 3 is set |
| 4 | trim override | 4:0 trim | 0x0010 | read, write | drives the trim pins while control bit 4 is set |
| 5 | gears | 3:0 finest gear | 0x000b | read, write | last gear of the halving (2⁻ⁿ LSB), values above 11 are stored as 11 |
| 6 | status | 3:0 state, 4 lock, 5 calibration failure, 6 N refused, 9:7 band, 14:10 trim, 15 count matched | 0x4000 | read | state codes as in the table of modes |
| 7 | code read-back | 9:0 code, 13:10 gear, 15:14 moves since the search | 0x0200 | read | code is the integer part of the accumulator |

## Modes

### Run

After reset the sequencer waits 64 reference cycles for the bias, counts every band at code 512 and keeps the one nearest the target, counts the ring's slope between codes 256 and 768, and sets the pump trim from that slope. It then acquires with the pump off and a frequency aid that counts the open ring, turns the pump on once a count window matches, and hands the code to the sampler. Lock is declared when a whole window matches with at least 8 sampler sign changes and the code stays within ±8 LSB. A cold start takes about 1650 reference cycles (33 µs) before acquisition begins.

If the loop settles outside the middle half, or at a rail, the band moves one step and the slope and trim are taken again. After two moves, or past band 0 or 7, the sequencer stops in the failed state with the calibration failure bit set, and only a reset or the enable bit leaves it. Two missed windows running, or the code at 0 or 1023, count as loss of lock and send the loop back to acquisition.

| code | state | pump | ring and divider |
|---|---|---|---|
| 0 | reset | off | running, divider in reset |
| 1 | bias wait | off | running |
| 2 | search | off | running |
| 3 | slope | off | running |
| 4 | trim | off | running |
| 5 | acquire | off until a window matches | running |
| 6 | locked | on | running |
| 7 | move | off | running |
| 8 | failed | off | running |
| 9 | standby | off | ring stopped, divider in reset |
| 10 | wake | on two cycles after the ring's release | ring on the falling edge, divider on the next rising edge |

### Standby

Standby is asked for by control bit 1 while locked. The pump turns off, the ring stops, the divider is held in reset, and the band, code, gear and trim are held. When the bit drops, the ring starts on the next falling edge of the reference and the divider is released on the rising edge after it. The pump returns two cycles after the ring, and the loop relocks from gear 2⁰ without a band search. The first fb edge after the wake comes shortly after the rising edge that released the divider, so it ends the detector's pulse left over from standby and every later fb edge pairs with its own reference edge, ahead of the falling edge where the counter samples fb. The bias enable is tied high inside scofab_pll, so en stops the ring alone and the bias stays up. The standby bench shows the stop and the restart on transistors, and the relock row is judged on the model.

### Overrides

Control bits 2, 3 and 4 replace the band, the DAC code and the trim code on the pins by the values of registers 2, 3 and 4. The overrides act on the pins only. The sequencer runs on underneath them, and register 7 reads back its own code.

## Results

Figures marked schematic come from hand-written netlists with junction areas and estimated wire loads in ngspice. Model figures come from the real-number models in Icarus Verilog, fitted in the same run at the same corner to the schematic blocks. No figure comes from an extracted layout yet, so a row that the specification judges on the extracted layout is shown as met on the schematic only. A corner cell with a range gives the least and greatest of its mismatch samples.

${results}

The lock and static phase error rows take the worse of the loop bench's settling run, which has the ring and dividers as a model fitted at the corner and every other block as transistors, and its held run with every block as transistors.

The project adds rows of its own that the design relies on:

${project}

The standby current is read 9 to 15 ns after the ring stops. The stopped ring's nodes other than a1 float, and leakage moves them towards a state where its level restorer conducts, so after a long standby the current is higher and the row is not met at ff (pending, standby-ring-float).

### Stretch rows

Stretch rows are printed and gate nothing.

${stretch}

### Rows at fewer corners

${narrow}

### Open rows

${unmet}

Checks that the run did not make: ${not_run}.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate and never a measured figure. It is built from the ring's impulse sensitivity and from `.noise` of every block at its bias points:

- The impulse sensitivity comes from one transient of the bias, DAC, ring and output buffer at the lock frequency, with 20 charge kicks of 1 fC spread over the cycle and one of 2 fC to check linearity.
- The ring's own devices are run in `.noise` with its six nodes held at 16 points of one cycle. White noise enters through the rms of the sensitivity and flicker noise through its mean.
- The DAC, the bias and the ring's input devices act on the control current and are converted through the slope of the ring fit at the lock code.
- Pump noise counts only while UP is on, and the detector's and reference buffer's edges move by the noise charge collected while their nodes cross mid-rail.
- Ring and control noise are high-passed and detector noise is low-passed by the sampled-data loop response, and every source is integrated from 10 kHz to 25 MHz.

${jitter} The model bench makes the budget at every corner after its block fits and prints it beside its rows, so the estimate below comes from the same run as the tables above.

${budget}

## Power

The loop bench has one supply for the whole IP, so the blocks are split with the vco bench, which supplies the ring with the DAC and the output buffer on their own. The other blocks are the difference of the two benches, which run at slightly different frequencies, so that line is approximate. The power row is judged at tt only.

${power}

## Area

No analog block is drawn yet and the logic has not been placed and routed, so no area is given. The area comes with the drawn detector and pump and with the logic's flow run (layout-pfdcp and flow below).

## Plots

![Ring tuning at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

![Phase noise by source at tt, an estimate](plots/phase_noise_tt.png)

These plots are not made by the run above. The lock plot was drawn by scofab/plots.py at the end of `make setup loop` on a fresh clone at d7dd22c, which ran the loop bench at tt alone, and the tuning plot from the vco bench of an earlier CI run at tt (`make tuning` makes it again). The phase-noise plot is an estimate by scofab/jitter.py from an earlier model bench run at tt, made before the DAC's slope took the ring fit's shunt, so its lines through the control current are about 1.8 times low. The layout plot comes with the drawn detector and pump.

## Open items

${open_items}
