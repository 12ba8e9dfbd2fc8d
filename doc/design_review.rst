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
     - Model bench over every N, band and trim code +-1 (release two, pending).
   * - 2
     - The trim counted N twice, because the slope is already counted in fb edges. The crossover then grew
       1.67 times from N = 12 to 20, with 2.2 dB of peaking at N = 12.
     - serious
     - Icp code = round(Ktrim / slope).
     - Logic bench case with one ring slope over N = 12 to 20; model bandwidth sweep (release two, pending).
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
     - sampler bench over corners and 10 mismatch samples (project rows te0_window and te0_mismatch); the
       seeded-noise run counting DN pulses is release two (pending).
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
     - Logic bench cases for a slipping start, a wrong band and a failed calibration (release two, pending).
   * - 8
     - At 2% per 20 C, a code calibrated at 27 C reaches its rail near 104 C.
     - serious
     - The DAC and pump take a temperature-compensated current; the held-code drift is kept within 8% over
       -40 to 125 C.
     - Row temperature_tracking, model ramps after calibration at each corner (release two, pending).
   * - 9
     - With the pump live during search and slope counts, the proportional path pulls the ring into lock, the
       slope reads 0 and the trim clamps at full scale.
     - serious
     - The pump is off and vprop rests at vcm during search and slope (the pump has an off input).
     - Logic bench with the detector model live (release two, pending).
   * - 10
     - The relock row rested on an unmeasured drift, and loss of lock was declared before the wake slew could
       finish.
     - serious
     - The vco bench measures held-code points 20 C inward; wake starts frequency-aided; loss of lock comes from
       the frequency counter.
     - Model relock run from the measured drift at every corner (release four, pending).
   * - 11
     - The source thesis's latches act on falling edges, where the logic samples early and steps the DAC, so the
       36 DAC lines switched during the comparison.
     - moderate
     - Detector and sampler compare rising edges; the logic acts on the falling edge.
     - Loop bench prints the time from the sampler's decision to the DAC update (project row decision_to_dac,
       at least 9 ns).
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
     - Logic bench wrong-band case checks the trim code (release two, pending).
