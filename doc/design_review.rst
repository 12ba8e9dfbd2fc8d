Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked
concrete cases through it by hand and reported the faults they could show. A second reading of the plan later added
two cases (R2-1 and R2-2). The table keeps each finding, how serious it is, what we changed, and the test or run that
covers it. Where the covering run belongs to a later release, the release is named and the item is on the pending
list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 2 MHz crossover with the 10 MHz pole and half a cycle of delay put the closed-loop -3 dB point at
       2.95 to 3.3 MHz, above the 3 MHz limit before any trim error.
     - serious
     - Crossover lowered to 1.6 MHz and the lock gear to 2^-11 LSB. The bandwidth is taken from the
       sampled-data loop, not from the crossover.
     - Model bench over every N, band whose middle half reaches 50·N MHz, and trim code +-1, at tt, ss and ff
       (rows bandwidth_low, bandwidth_high, peaking). Met at tt, ss and ff (model, `signoff sim` at
       538a4a8) with the ring's transconductor a follower into res_high_po, whose gm follows 1/R as Rp does, and Ktrim 4672. Each modulation
       frequency is read from two records, and from a third where they disagree. The planted fault
       cp-rp-width (a [[fault]] on row bandwidth_high) doubles Rp.
   * - 2
     - The trim counted N twice, because the slope is already counted in fb edges. The crossover then grew
       1.67 times from N = 12 to 20, with 2.2 dB of peaking at N = 12.
     - serious
     - Icp code = round(Ktrim / slope).
     - Logic bench one-slope case: one trim code at every N from 12 to 20 around the models; the planted
       fault logic-trim-ratio (a [[fault]] on row logic_bench) raises the failures from 0 to 11.
   * - 3
     - With 0.3 um unit sources each of the 31 carries of the integral DAC was negative about 40% of the time.
     - serious
     - Unit sources sized for matching (about 4 um long, sigma at most 0.7% a unit).
     - dac bench: every code, 10 mismatch samples, carry-step spread printed (row dac_monotonic).
   * - 4
     - The two-path detector of the source thesis is not exclusive below about three gate delays, so both
       pump switches conduct at the lock point and the pump's mismatch returns.
     - serious
     - The two latches are cross-coupled so that only one output can rise, for any error.
     - pfdcp bench prints the UP/DN overlap down to 1 ps (project row pfd_exclusive); the loop bench prints the
       DN charge per cycle in lock.
   * - 5
     - With the decision point 10 to 15 ps from the detector's step, a cycle model limit-cycles at 30 ps peak to
       peak, DN fires in a quarter of the cycles and jitter reaches 12 to 13 ps.
     - serious
     - te0 = 35 ps from copies of the detector's reset gates, held within 20 to 55 ps; sampler offset within
       +-5 ps (3 sigma); the jitter row also takes a seeded-noise run of the loop model.
     - sampler bench over corners and 10 mismatch samples (project rows te0_window and te0_mismatch). The
       closed-loop logic bench carries 2 ps of reference jitter and a 3 ps a cycle walk of the ring's phase, and
       its lock rule needs 8 sign changes a window. The seeded-noise run of the model that counts DN pulses is
       not built yet (pending).
   * - 6
     - A binary MIM bank needs a top step of 17.7%, while +-15% bands have +-7.5% middle halves, so 1062 to
       1076 MHz at tt lay in no middle half.
     - moderate
     - Bands span +-18%, so middle halves span +-9%.
     - vco bench prints the largest gap between adjacent middle halves (project row mid_overlap).
   * - 7
     - Started 20% off frequency, the loop slips cycles, the gear halves at every slip, and the code freezes
       near mid-scale while the lock detector sees enough sign changes.
     - serious
     - Frequency-aided acquisition until the counter matches, gear halving and lock only with the counts
       matched, an acquire time-out and a nearest-band search.
     - Logic bench cases for starts 20% slow, 20% fast and 15% slow, a wrong band, wakes 12% either way, 30%
       ring steps and failed calibrations at both end bands (row logic_bench). The aid counts the open ring,
       because with the pump on the proportional path hid the error and the loop limit-cycled.
   * - 8
     - At 2% per 20 C, a code calibrated at 27 C reaches its rail near 104 C.
     - serious
     - The DAC and pump take a temperature-compensated current; the held-code drift is kept within 8% over
       -40 to 125 C.
     - Row temperature_tracking: model ramps after calibration at tt, ss and ff, on the drift that the model
       bench measures at each corner; smallest margin 223 LSB at ss. The vco bench measures the held-code
       drift: 4.4% over -40 to 125 C at tt.
   * - 9
     - With the pump live during search and slope counts, the proportional path pulls the ring into lock, the
       slope reads 0 and the trim clamps at full scale.
     - serious
     - The pump is off and vprop rests at vcm during search and slope (the pump has an off input).
     - Logic bench with the detector model live: slope counts within 3 of the ring model and trims within 1 of
       the rule, with the pump off in search, slope, trim and move (row logic_bench).
   * - 10
     - The relock row rested on an unmeasured drift, and loss of lock was declared before the wake slew could
       finish.
     - serious
     - The vco bench measures held-code points 20 C inward; wake starts frequency-aided; loss of lock comes from
       the frequency counter.
     - Model relock run from the measured drift at tt, ss and ff (row relock): 1.51 to 1.91 us. A wake whose
       last 500 edges do not all hold within 100 ps reads as the whole 50 us watch. At tt the locked loop
       limit-cycles across the detector's step after the wake, up to 93 ps (model, Icarus replay of that
       run's fit; pending model-te0). Standby
       bench at tt, ss and ff on the schematic (rows standby_current, standby_restart, standby_wake_shift,
       standby_divider): the ring stops with the bias up, restarts in 9.8 to 14.4 ns, comes back within
       0.01 % of its frequency, and counts exactly N after the wake. The planted shared bias enable misses
       standby_restart at 52 ns (fault).
   * - 11
     - The source thesis's latches act on falling edges, where the logic samples early and steps the DAC, so the
       36 DAC lines switched during the comparison.
     - moderate
     - Detector and sampler compare rising edges; the logic acts on the falling edge.
     - Loop bench prints the time from the sampler's decision to the DAC update (project row decision_to_dac,
       at least 9 ns). The flow bench times early's input delay into the falling-edge registers on the
       routed and extracted logic at slow and fast (rows setup_slack and hold_slack, 0.36 ns and 0.24 ns
       worst over all paths).
   * - 12
     - The CI budget rested on an unmeasured simulator speed.
     - moderate
     - The loop deck's cost is measured on a short run before the form of the CI run is chosen.
     - Timed 200 ns loop run at tt, recorded with the form chosen in the note on the loop's cost. CI uses the
       two-run form.
   * - R2-1
     - Nothing held te0 from below. A sample with its decision point 10 ps from the detector's step passed
       spe_mismatch, and noise would then bring DN pulses back in lock.
     - serious
     - te0 is measured from the detector's own UP/DN step with mismatch in both blocks, and must lie within
       20 to 55 ps. The seeded-noise loop run will use the lowest te0 found.
     - sampler bench (project rows te0_window and te0_mismatch); the seeded-noise run is release two (pending).
       The ten-cycle transistor run also checks each cycle's correction (project row loop_correction), and at tt
       it still shows DN pulses in cycles whose error dips to about 5 ps (pending).
   * - R2-2
     - After a band move the old band's trim is kept, so the proportional gain can be 1.3 times its target and
       the bandwidth about 3.3 MHz.
     - moderate
     - After every band move the logic repeats the slope count and the trim before it acquires.
     - Logic bench wrong-band case, which moves the band and trims again before it locks (row logic_bench).

Review of release one
---------------------

Release one was reviewed as built: its netlists, benches and notes were read, a whole signoff run was made on a
clean clone, the transistor waveforms were examined, and the project's own benches were run on cases they do not
run. These rows keep its findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The detector's minimum pulse tr is 208 ps at tt (169 to 220 ps over corners), twice the plan's, so te0
       lies below 0.2 tr and the charge per cycle in lock is about 35 fC instead of 13.5 fC.
     - serious
     - The grant stacks were reordered so that their top devices form a cross-coupled nfet pair that
       regenerates before the pfet latch acts, and rst-gated followers release the grant nodes a stage early.
       tr from the 100 ps points is now 128, 150 and 102 ps at tt, ss and ff, and 187 ps when slow and cold,
       so the fix is not closed at ss (pending, detector-tr). On the drawn block tr_wide_ps is 270, 343 and
       226 ps, mostly from the reset path's wiring. A second pull-up branch in the reset NOR gave 207, 266
       and 176 ps in a third attempt, which is kept apart because it moves te0 on the schematic.
     - pfdcp bench prints tr_ps, tr_wide_ps and te_step_ps at every corner; sampler rows; loop_correction.
   * - 14
     - The detector bench drove ref and fb through two equal buffers, while in the loop fb comes from the
       counter's retiming stage. In the transistor cycles the detector's step sat 7 to 12 ps late, and gave DN
       pulses at +5 ps and no charge at +8 and +12 ps.
     - serious
     - The bench feeds ref through scofab_refbuf and fb through the whole scofab_counter, each with the
       loop's loads. Two input inverters of low trip point in the detector cancel most of the step offset
       from the two edge rates at tt, but not over the corners. The counter's fb driver is now 5.5/2.75 um,
       so fb's edge matches the reference buffer's, and with the detector's halves drawn as mirror images the
       step lies between -1.2 and -2.6 ps on the extracted block at every corner and crossing, and near zero
       on the schematic (note on the drawn detector's step at the crossings).
     - pfdcp bench of both configurations (rows detector_sign and detector_monotonic, and at the crossings on
       the extracted block); loop_correction at tt, ss and ff.
   * - 14a
     - The detector's charge near zero error moved with the time step: 23 fC at +3 ps with a 50 ps step against
       2.1 fC with a 5 ps step, and up to 2 fC between two equal cycles, more than growth_min at tt.
     - moderate
     - Steps of 5 ps from 30 ps before to 150 ps after each compared crossing, and of 10 ps over the counter's
       launching edge and the pump's current edges, held by PWL breakpoints. Halving them at tt moved
       sign_charge_min by 0.03 fC and no charge point by more than 0.17 fC.
     - pfdcp bench; the loop bench's transistor cycles take a time point every 5 ps from 0.25 ns before to
       0.8 ns after each reference source edge, and a compared edge outside that window stops the bench.
   * - 15
     - The transistor cycles loaded the code but not the gear, so they restarted the integral path at 2^0
       and swung by about 23 ps, giving wrong-sign cycles.
     - moderate
     - The transistor cycles start at the accumulator (code and fraction) and gear that the settling run reached,
       read from the integral path's own state trace.
     - loop_correction at every corner.
   * - 16
     - Kvp read 303, 310 and 337 MHz/V at tt from three windows, because a vprop step leaves an undershoot for
       about 15 ns, and the bandwidth rows scale with Kvp.
     - moderate
     - Kvp is taken after 20 ns waits over 24 cycles: 306.7 MHz/V within about 1% at tt. Most of the window
       dependence came from the pass-switch pole of finding 19.
     - vco bench (kvp_mhz_per_v, kvp_spread_pct); the model bench's fits and the bandwidth rows.
   * - 17
     - The reference spur from the transistor cycles' edge times is about -41 dBc at tt, -40 dBc at ss and
       -43 dBc at ff on the schematic, against -45 dBc planned, because of finding 13.
     - moderate
     - Repair tr (finding 13); the loop bench prints spur_dbc from its own transistor cycles.
     - Row spur at ss, on the schematic now and on the extracted detector and pump in release three.
   * - 18
     - The CI cost on the pending list came from a loaded machine (55 minutes, 250 core-minutes), while a clean
       clone took about 110 core-minutes, and 83 minutes pinned to two cores against CI's 120.
     - minor
     - The whole run is kept within 150 core-minutes and 100 minutes on two cores, with a cost table by bench
       and corner taken on an idle machine.
     - Cost table in the note on the cost of CI. The flow bench adds about 44 minutes of one core.
   * - 19
     - When slow and cold (ss, 1.71 V, -40 C) the ring's frequency still moved 0.8 to 1.5% long after each DAC
       step, so the vco bench stopped, and 1000 MHz lay only 55 MHz inside the fastest band's middle half.
     - serious
     - The pole was the ring's standby pass switch, almost off when slow and cold in front of 0.5 pF of mirror
       gate. It is now 8 um wide, and the pfet mirror is 0.35 um long against a second pole when fast and hot.
       The vco bench prints settle_ns (5.8 ns at tt) and waits until every window has settled, up to three
       extra waits.
     - vco bench at the crossings (the note on the corner crossings); the integral path's latency in the model.
   * - 20
     - When fast, hot and at low supply (ff, 1.71 V, 125 C) the lowest middle half started at 651 MHz, so N = 12
       could not be left in a middle half.
     - serious
     - A graded thermometer bank behind the 3-bit band code, a wider DAC span and 50 uA of constant-gm current
       taken off the ring's input. The middle halves reach 367 to 1451 MHz at tt; development decks at the
       crossings leave a 0.4% gap between the two fastest middle halves at ff with high passives (pending,
       corner-crossings).
     - vco bench prints mid_low_mhz and mid_high_mhz (project rows mid_low and mid_high); calibration row;
       the note on the corner crossings.
   * - 21
     - The settling run had a fixed 30 cycles, and at ff its error was still 165 ps within its last 20 cycles
       before the step, while the lock row, taken from the transistor cycles, read 75 ps.
     - serious
     - The settling run pauses after 40 cycles and every 10 after that, up to 80, and ends at the first pause
       where its last 20 cycles hold within 100 ps at gear 2^-6 or finer, and lock and spe take the worse of
       the settling run and the transistor cycles. The transistor cycles start from the settled node voltages (note on the start state of the
       transistor cycles).
     - Rows lock and spe at every corner; settle_hold_error_ps, settle_cycles and settle_gear printed.

Review of the plan changes for release two
------------------------------------------

The changes to the plan for release two (the band plan, the detector's exclusion latch and the sequencer's
states) were reviewed before they were designed, by a reviewer who had only the specification, the plan and
the changes. The reviewer worked the cases by hand and with small cycle models, and simulated none of the
project's circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - Once the wait for a pfet threshold is gone, tr spreads like a gate delay, so 100 ps at tt becomes about
       149 ps when slow and cold, above the 130 ps limit.
     - moderate
     - Aim at 87 ps at tt and hold 130 ps at the slow crossings too. Not reached: tr from the 100 ps points is
       128 ps at tt and 187 ps when slow and cold on the schematic, and on the extracted block, with the latch
       doubled against its wiring, 280 ps at tt, 359 ps at ss and 227 ps at ff (pending, detector-tr).
     - pfdcp bench tr_ps and tr_wide_ps at every corner and crossing.
   * - R3-2
     - A te0 that tracks tr gate for gate spreads by 1.97 over the corners, which leaves no room inside 20 to
       55 ps with the sampler's offset.
     - serious
     - te0 is trimmed to about 0.3 tr, and the sampler bench prints te0 - 0.2 tr from the same run. The 20 ps
       floor is a project row and stays. te0 is 34.6 to 46.1 ps over tt, ss and ff and 54.1 ps when slow and
       cold.
     - sampler bench at every corner, crossing and 10 mismatch samples (te0_margin_ps, rows te0_window and
       te0_mismatch).
   * - R3-3
     - Slipping acquisition and wake bring edges into the detector's reset, a case the exclusion rule did not
       cover.
     - minor
     - Sweep the second edge across the reset at ss and ff. Not run yet, because it needs about 2.7 us of
       transistor time a corner (pending, detector-slip-check).
     - none yet.
   * - R3-4
     - A binary MIM bank cannot step the band centres by at most 22% and still reach 400 to 1450 MHz, because
       its steps are not geometric.
     - serious
     - The 3-bit band code is decoded inside the ring into seven thermometer lines with graded capacitors,
       about 17% a step at every corner.
     - vco bench (band_overlap, mid_overlap, mid_low, mid_high).
   * - R3-5
     - A 2% floor on middle-half overlap sits below the specification's 5% band overlap if that row reads
       middle halves.
     - moderate
     - band_overlap is measured over whole bands, as the oscillator bench has always done, and the middle
       halves have their own row (mid_overlap); the band plan note says so.
     - vco bench.
   * - R3-6
     - With 1 GHz at the bottom of a middle half, fLSB and Ki grow, and the plan's damping figures hold only at
       band centre.
     - minor
     - The model's bandwidth sweep starts each case at its own lock code, so the middle halves' ends are swept
       wherever N puts them.
     - model bench, every N and band whose middle half reaches 50·N MHz.
   * - R3-7
     - The jitter budget scaled only its quantisation line with the wider bands.
     - minor
     - The budget takes the DAC and bias line from .noise at the corner, not from a scaled plan figure.
     - the jitter study (estimate), pending while the row is far from met.
   * - R3-8
     - The wider bands raise the divider's highest input frequency to about 2.45 GHz at the fast corners.
     - minor
     - The divider check runs at the ring's top setting of the corner. It counts right at 1695.6 MHz at tt;
       the fast corners are covered by the CI run of the vco bench.
     - vco bench divider row at every corner.
   * - R3-9
     - The counter compared fb edges with 64·N, so every cold start picked the slowest band and failed.
     - serious
     - fb counts are compared with 64, which is 64·N ring periods.
     - scofab_search_tb (ring at 12 and 20 times the reference through a divide-by-N); scofab_ctrl_tb cold
       starts.
   * - R3-10
     - A 64-cycle slope count is 16 +- 2 edges, so the trim alone was off by up to 14%.
     - serious
     - The slope is counted over 512 cycles at each code (about 128 +- 2 counts).
     - scofab_search_tb slope counts; model bandwidth rows.
   * - R3-11
     - A locked loop could read 63 or 65 fb edges in a window and leave lock.
     - serious
     - The whole logic samples on the falling edge, 10 ns from the fb edges in lock, and loss of lock takes two
       misses running.
     - scofab_lockdet_tb.
   * - R3-12
     - The detector's reference latch stays set through standby and gives a whole-period pulse at wake.
     - moderate
     - The pump turns on two reference cycles after the release.
     - scofab_ctrl_tb; model wake case at tt, ss and ff (row relock).
   * - R3-13
     - The 2^2 wake branch acts only when the loop slips cycles.
     - minor
     - Wake is bang-bang from gear 2^0; the aid and its 2^2 step act only on a missed count, in runs bounded
       by the error.
     - scofab_ctrl_tb 8% wake; model relock row, met at tt, ss and ff.
   * - R3-14
     - A new N written while locked could end in the failed state.
     - moderate
     - An accepted N sends the sequencer to search and clears the move count.
     - scofab_ctrl_tb, N changed while locked both ways.
   * - R3-15
     - A move past band 0 or band 7 wrapped round.
     - minor
     - A move past an end band fails at once; settled is the lock detector's test.
     - scofab_ctrl_tb, rings too slow and too fast for every band.
   * - R3-16
     - Choosing the band nearest by difference favours the slower band.
     - minor
     - Bands are compared by ratio to the target.
     - scofab_search_tb, counts 78 and 52 in both orders.

Review of releases two to four as built
---------------------------------------

Releases two to four were reviewed as they stood after three more landings. The reviewers read the netlists,
logic, models, benches, notes and pending list, made a whole CI run on a clean clone, repeated the largest noise
line of the jitter budget from the project's own netlists, ran the benches and the model loop on cases the
project does not run, and used a fresh clone as a new user would. Findings 28 to 30 are repaired in this
landing. The others are open, each on the pending list with the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - The ring's control current carries the bias noise. The jitter budget gives 201.6 ps rms at tt, 192.7 ps
       of it the bias current copied into the DAC and 59 ps the ring's input mirrors and transconductor. A
       separate .noise of the bias and DAC gives 167 ps for a first-order loop at 1.5 MHz, led by the 2/1 um
       sum diode of vbt, the beta multiplier's diode and the vbt mirrors. The offset sinks' shunt raises
       df/dI about 1.8 times.
     - serious
     - Partly built. vbt and vbn leave the bias through 4.2 MOhm res_high_po filters with 30 pF MOS
       capacitors (1.3 kHz), and vcm's reference through 8.4 MOhm and 10 pF, each shorted by an nfet while the
       sequencer's settle output is high in reset and the bias wait, which grew to 384 cycles (7.68 us). vbcp
       stays on its diode, because the pump's off trim switches leak into it. The budget fell from 196.0,
       198.3 and 157.2 ps to 62.0, 58.3 and 70.5 ps at tt, ss and ff (CI run at 9946518), now led by the
       ring's input diode and offset sinks (54.4 ps at tt). Their 1 um and 2 um
       forms (48.3 ps with the filters) missed relock at tt and standby_current at ff and wait on branch
       ring14b. The span, offset and LSB are kept, because without the offset sinks the held code drifts
       23.9 % over temperature at tt (notes on the bias filters and on the quiet ring mirrors).
     - The model bench prints jitter_budget_ps and the table by source at tt, ss and ff in CI; the start
       bench holds the cold start from 100 us and 1 us ramps within the bias wait (row bias_start). The
       jitter row stays pending until the seeded-noise run (pending, jitter).
   * - 23
     - The loop limit-cycles across the detector's step. The full pulse steps the charge by 2·Icp·tr at zero
       error, a kick of about 50 ps at tt against te0 = 35 ps, and after a wake at tt the model holds a
       sawtooth from -12 to +102 ps. The seeded-noise run at te0 = 20 ps counts 2833 DN pulses in 10,000
       locked cycles.
     - serious
     - Open. A signal of the zero-error side for the logic (a second sampler at zero error, or matched
       catchers of UP and DN) and an integral path that uses it. With the testbench's ring walk as stated,
       3 of 36 wakes fall into it with errors up to 63.7 ps; a crossing taken as an early decision, with an
       ideal zero-error decision, took it out of all 36 (model, development runs with the fits of the CI run
       at 818dccd, note on the limit cycle after a wake).
     - Model bench, largest locked error after each wake and DN pulses in the noise run at every corner;
       logic-bench wake case; relock row (the limit cycle pending, lock-limit-cycle).
   * - 24
     - The lock flag is blind to phase. A reference phase jump that slips no cycle leaves lock high with
       nanoseconds of error for 0.26 to 0.43 us.
     - serious
     - Open. A phase criterion in the lock detector, with relock without a band search.
     - Logic-bench case of a phase jump of either sign that slips no cycle (pending, lock-phase).
   * - 25
     - After a calibration that cannot succeed, an accepted write of N clears the flag but starts no search.
     - moderate
     - Open. An accepted write of N leaves the failed state.
     - Logic-bench case (pending, logic-failed-write).
   * - 26
     - The drawn detector is slower and off centre: tr 280, 359 and 227 ps at tt, ss and ff on the extracted
       block against 141 ps on the schematic at tt, UP and DN minimum pulses unequal, and the step 12 to 17 ps
       on the UP side, so te0 falls to 20 to 25 ps.
     - serious
     - The two halves and their wiring are drawn as mirror images, and the step lies within 2.6 ps of zero.
       A faster reset gate and te0 fitted on the extracted block are still open.
     - Detector and pump configuration; models configuration with the layout key (pending, detector-tr and
       layout-pfdcp).
   * - 27
     - vcm follows the supply. It is buffered from 0.474·vdd, and the follower transconductor reads vprop
       against ground, so the ring's frequency moves with vdd at about 190 MHz/V by hand.
     - moderate
     - vcm's reference is five vbt copies less one vbn copy into 21 kOhm of res_high_po, filtered at
       1.9 kHz, so it no longer follows vdd and holds 0.829 to 0.859 V over the corners and -40 to 125 °C
       (note on the bias filters).
     - The vco bench prints supply_pushing_mhz_per_v at code 512 in the lock band at every corner: 411.7,
       459.3 and 282.5 MHz/V at tt, ss and ff with the divider (vco bench at dc7743d), and 292.9, 352.8
       and 169.9 MHz/V with vcm from the bias (vco bench of the CI runs at 696d279 and 9946518). What is left is the
       ring's own dependence on its supply.
   * - 28
     - The control logic is several times the size it needs: 3900 sky130hd cells and 348 flops before the
       flow's buffers, 5384 routed. The band comparison's 12 x 12 multiply (once per 64-cycle window) and the
       trim's 8 x 12 multiply (once per calibration) are about 23% of the cells, the integral step is built
       twice, and the vectorless power is 3.86 to 5.54 mW against the 0.5 mW budget.
     - moderate
     - The band comparison multiplies by shift and add over the 9 cycles after a window closes, the trim
       clamps the slope at 284 and multiplies 7 x 9, the fb counter and its windows are 9 bits wide, and
       the integral step is built once with early choosing between its raise and lower. scofab_ctrl fell
       from 3770 to 2830 cells, 347 to 328 flops and 28,346 to 21,602 um² (Yosys with the tt library, note
       on the control logic). The routed block holds 3849 cells. Power from a locked window's switching
       activity is 1.52 mW at slow and 2.18 mW at fast, mostly the clock pins and tree of 328 flops, so the
       0.5 mW budget is not met yet (pending, logic-power).
     - Flow bench prints routed_cells and logic_power_slow_mw and logic_power_fast_mw from a VCD of the
       closed-loop testbench's quiet lock at N = 20; logic bench and reset test (rows logic_bench and
       logic_reset); the integral step proven equal to the earlier one by Yosys's equivalence commands.
   * - 29
     - CI is three times its cost budget: the run at 51f2ac0 took 98 minutes on 8 cores and about 450
       core-minutes against the aim of 150, and the extracted block in the loop and the jitter budget would
       add to it. The model fault ran its three corners one after another at the end.
     - serious
     - Device merges that keep the kit's model bin: parallel devices became one instance with m and mult set to
       their count. One device with nf = n and n times the width did not keep the bin in ngspice 45, against
       the review's check (note on the device merges). The loop's held and step runs are the specification's ten
       cycles without a repeated one, the model loop's bandwidth sweep runs in Verilator, the vco bench shares
       one DAC operating point a corner, the pfdcp bench splits its sweep and keeps only the ring's input stage,
       the sampler runs a sample in one ngspice session, the flow is about four times faster with the leaner
       logic, and signoff gets every core, so that each planted fault gets two. No row, corner, sample or fault
       was dropped. The run at d7dd22c took 27.8 minutes and 158 core-minutes, 5% above the aim. With the
       jitter budget in the model bench and its fault, the start bench and the bias filters, the run at 9946518
       took 66.7 minutes and 415 core-minutes: the flow, queued 19 minutes in, routed on one thread under a load
       of 14 to 18 until 51 minutes, and the fault on bandwidth_high took two rounds of the model bench after it.
       The run at 818dccd, with the extracted detector at every crossing, took 39.6 minutes and 281
       core-minutes (pending, ci-budget).
     - Whole `.ci/run` on a clean clone at 9946518 and at 818dccd with nothing else running; the note on the
       cost of CI.
   * - 30
     - On a fresh clone `make setup loop` printed every row as met and then exited 2 without its lock PNG,
       because scofab/plots.py read a folder layout of the settling run that the loop bench no longer wrote.
     - moderate
     - The loop bench writes its phase errors by run (settling, held, step) into lock_errors.csv, which
       scofab/plots.py reads. The plot marks the ±100 ps band and names the run whose ring and dividers are
       the fitted stand-in.
     - tests/test_plots.py on small cases in tests/cases/plots (a known table, a missing run, an unparsed
       value, edges out of order, a missing file, a round trip of the writer); a fresh clone with an empty
       HOME ran `make setup loop` at d7dd22c to its end in 8.1 minutes of wall time, every row met and the
       PNG drawn (doc/plots/lock_tt.png).
   * - 31
     - The quiet-lock rule has little margin at the corner fits: at ss, N = 19, 14 of 200 locked windows had
       fewer than 8 sampler sign changes, and at ff, N = 13, 16 of 31. Lock was held, but a relock needs
       such windows.
     - moderate
     - Open. A lock rule with margin at every corner fit, or a lock criterion that does not rest on the
       count of sign changes.
     - Logic bench and model bench print the fewest sign changes in a locked window at tt, ss and ff
       (pending, lock-rule-margin).
   * - 32
     - After a wake the first fb edge led the next reference edge, ending the stale UP, so later edges paired a
       period late.
     - serious
     - Ring and divider released on the rising edge; the testbench's ring walk made as stated.
     - Model bench, wakes at every N at tt, ss and ff (relock, met).
   * - 33
     - The drawn detector gave no UP charge for fb 10 ps late at ff, 1.89 V and 125 °C: step at +12 ps.
     - serious
     - Halves and wiring drawn as mirror images, and fb's driver as fast as ref's.
     - Rows at every crossing, extracted block.
   * - 34
     - After a long standby the first fb edge came up to 11.7 ns behind its reference edge, and the pump's
       return cost the ring 4.6 to 6.6 ns, so every first count window after a wake read 65.
     - serious
     - The ring starts half a period ahead of the divider; a 20 pF capacitor holds vbcp.
     - Model bench fitted to the whole scofab_pll woken on transistors (wake_fb_late, wake_first_window,
       relock).
