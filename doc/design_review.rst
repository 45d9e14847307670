Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete cases by hand. A second reading of the plan added cases R1 to R3, a review of the
first loop on transistors added rows 16 to 20, a review of the changed plan rows 21 to 25, and a review
of the integer release candidate rows 26 to 28 and the moderate rows M1 to M3, and a review of the
fractional-N and spread-spectrum plan rows 29 to 33, a review of the landed fractional-N mode
rows 34 to 38, and a review of the plan for the background calibration and the spread rows 39 to
43. Each row gives
the failing case, its severity, the fix, and the test or run that covers it. The last column says
whether that test or run exists in this tree now. Rows marked "not yet" are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - Bandwidth after trim left 8 to 15 MHz: the trim corrected only the window chord while the
       local Kvco could be 0.75 to 1.33 of it (16.7 MHz at tt, 7.5 MHz low).
     - serious
     - Nominal 10.7 MHz at code 11; a band is accepted only with the target in the middle half of its
       window, where the local Kvco is held within 8% of the chord; Icp proportional to vdd/R.
     - Rows bandwidth_low, bandwidth_high, phase_margin (model bench, every corner, N and trim code a
       one-count error can give); unit test of the trim arithmetic.
     - Yes (bench model at every corner, and at ss and -40 C, where the local Kvco strays most, in rows
       bandwidth_cold_high, bandwidth_cold_low and phase_margin_cold; trim arithmetic in the model
       and lock benches' tests).
   * - 2
     - Trim counts too coarse: dcount = 10.2 at s = 8% gave codes 11 to 14% high, 22 MHz at ss_hot.
     - serious
     - cal_counter counts the half-rate clock, so dcount = 128 M s is at least 51; the code is rounded.
     - Logic bench case with both gate phases; model bandwidth rows.
     - Yes.
   * - 3
     - Preset could not settle the filter: R C1 = 120 ns behind the resistor.
     - serious
     - The preset switch drives vc1 directly; ladder source resistance at most 1.3 kOhm; 32 cycles after
       each vset change.
     - Bench pfd_cp, figure preset_settle_cycles (vc1 and vctrl after a vset step), every corner.
     - Yes.
   * - 4
     - Window check coarser than the band overlap: a target 0.9 count outside a band could pass at ss_hot.
     - serious
     - Counts of at least 51, acceptance in the middle half, row n_coverage at a 25% inset.
     - Row n_coverage (bench ring); logic bench case with the target just outside a band.
     - Yes.
   * - 5
     - Band plan missed the targets at the corners (FF oxide 0.75 nm, SS 1.25 nm).
     - serious
     - Band range budgeted at the corners (about 1.5 to 8.5 GHz at tt), 7-bit bank, largest step 3.7%.
     - Rows n_coverage and band_overlap at every corner; row chain_follows_ring.
     - Yes.
   * - 6
     - Tailless divider fails where resistance and transistor speed move apart (ss with R x0.8, ff with R x1.2).
     - serious
     - Rows div2_fmax and div2_fmin held at rscale 0.8 and 1.2 and at -40 and 125 C in every corner;
       divider sized for 0.8 of the ring's lowest to 1.1 of its highest frequency.
     - Bench div2 (four runs a corner); rows chain_follows_ring.
     - Yes.
   * - 7
     - A stopped fb hung calibration and held a stale lock.
     - serious
     - Counts from cal_counter read after the gate falls; Gray-coded fb counter sampled on clk_ref; a zero
       count fails calibration or flags loss of lock.
     - Logic bench cases with fb flat from reset and fb stopping in lock; Icarus reset test with fb still.
     - Yes. The fb-flat case holds the model's PFD in reset, because the model stops a run whose vctrl
       leaves the rails.
   * - 8
     - A DIV write during the window check mixed two ratios; m entered divn unsynchronised.
     - serious
     - M, BAND, TRIM, TRIMK shadowed at calibration start; a DIV write restarts calibration; divn loads M
       only at terminal count.
     - Logic bench cases; bench divn, figure ratio_change_errors.
     - Yes.
   * - 9
     - The lock detector could not see slow slips (32-cycle windows).
     - serious
     - fb count compared with the reference count since release; a difference of two flags loss of lock.
     - Logic bench case with a ramped ring offset.
     - Yes, with the model's loop held open during the ramp, because the closed model loop follows a 4%
       offset without a slip.
   * - 10
     - Transistor runs from a preset failed the model comparison and the sign check (1 mV offset gave a
       10.8 ps peak).
     - serious
     - Preset vctrl by bisection on the deck's own ring frequency to within 2 mV; the model runs from the
       run's own initial state; the sign is judged cycle by cycle.
     - Bench lock_tt (figure preset_offset_mv); rows model_agreement_typical, model_agreement, lock_sign;
       runs with deliberate 1 and 3 mV presets outside CI (``make presets``).
     - Yes. The runs with 1 and 3 mV presets at tt, N = 20 kept the model error at 9.0 and 8.8%
       (7.9% without) and the sign check at 1, and at 3 mV the settling margin fell to -1 cycle;
       the datasheet has the figures.
   * - 11
     - The typical transistor run could not settle within its CPU budget from a preset 25 mV away.
     - serious
     - Preset within 2 mV, 250 ns run, 20-minute budget; the bench checks that its stop time exceeds the
       settling time.
     - Bench lock_tt figures cpu_s, settle_ns and stop_ns.
     - Yes.
   * - 12
     - CI wall time missed the 30-minute aim.
     - serious for the aim
     - Tighter budgets, faults on short benches, every bench prints its CPU time.
     - One whole sign-off run, times recorded in the README.
     - Yes.
   * - 13
     - Static phase error over its stretch row: 10% pump mismatch over an 80 ps reset pulse.
     - moderate
     - UP and DN within 5%, reset pulse 30 to 50 ps, vctrl leakage at most 5 nA.
     - Bench pfd_cp at codes 1, 11 and 31 at both window ends.
     - Yes.
   * - 14
     - Thin spur margin at the top code (worst Kvco 5.7 GHz/V).
     - moderate
     - Ripple at most 0.5 mV at code 31; local Kvco bound keeps the worst gain near 4.6 GHz/V.
     - Row reference_spur at every code.
     - Yes.
   * - 15
     - Filter resistor noise above its budget line (0.96 to 1.0 ps at ss_hot).
     - moderate
     - Budget line 1.0 ps, total 2.0 ps.
     - Model bench jitter by source.
     - Yes. The filter resistor gives 0.57 to 0.62 ps over the corners at the N with the most
       jitter, in the CI run of commit c1df1f7, under its 1.0 ps line.
   * - R1
     - The stopped-divider rule of the band search sends the search the wrong way at ss_hot: band 64
       runs near 2.1 GHz there, a 16-cycle count of about 67 against a target of 160 reads as a stopped
       divider, and the search ends near band 127.
     - serious
     - The rule is dropped from the band search: any count below target moves the search to faster
       bands. A stopped divider is caught by the zero-count rule, and the chain must count right over the
       ring's whole range (row chain_follows_ring).
     - Logic bench case at ss_hot band frequencies. The ring bench's band table at ss_hot (CI run of
       commit 816d982) puts band 64 at 1.40 to 1.55 GHz, so the case holds for this ring too.
     - Yes.
   * - R2
     - The whole transistor loop is run to lock at tt alone; the other corners get the substitute pair,
       which cannot show a settling failure due to real ring, divider or vctrl loading.
     - serious
     - The lock bench takes the corner from the sign-off. It ran every block on transistors at every
       corner until commit 9e2a23c, when the converter and detector in the core brought it to
       1067 CPU s at tt and 1292 s at ss_hot in CI, and 1794 s at ff_cold on a slower day. Those
       runs pass 30 minutes on a day twice as slow and the 20-minute bench budget already, so
       bench lock now runs the substitute pair: its settling run with a behavioural ring and
       divider fitted at the corner, with the PFD, pump, bias, filter and the detector's inputs on
       transistors, and bench cycles on transistors. Bench lock_tt keeps the whole transistor loop
       at tt.
     - Bench lock at every corner (row lock_corners), bench cycles at every corner (rows lock_count
       and lock_sign), bench lock_tt at tt.
     - Partly: a settling failure that only the real ring's loading would cause is shown at tt
       alone again; the ring's measured vctrl load and leakage are in the behavioural ring.
   * - R3
     - The stated loop-gain window (0.70 to 1.20) is wrong: 0.70 gives 7.2 MHz, below 8 MHz.
     - moderate
     - The linear loop model (model/loop.py) puts 8 to 15 MHz at 0.772 to 1.342 of nominal gain, so the
       1.27 stack holds with K centred on nominal (8.17 and 14.04 MHz at its ends). K was centred on
       code 11 at s = 12%. It is now centred on the measured loops at the three corners and at ss
       and -40 C together (K = 152), because the ring's gain bends most at that crossing, so the
       stack's low end reads under 8 MHz at tt.
     - model/loop.py and its unit test; model bench figures at both ends of the stack.
     - Yes (figures bw_stack_low_mhz and bw_stack_high_mhz of bench model); the stack's low end at
       tt is listed in signoff/pending.
   * - 16
     - One enable served the bias and the PFD: kept high, UP latched while preset held divn and moved vc1
       by about 9 mV at release (26 mV at code 31); pulsed, it turned the pump's bias off as the loop
       closed. Under preset the replica output was pulled to vss.
     - serious
     - The PFD has its own pfd_en, raised with preset's fall on one clk_ref edge; the bias en stays high
       from power-up; under preset the pump's currents run into its dump node with the replica loop
       settled.
     - Bench pfd_cp, figure release_kick_mv (row release_kick, at most 1 mV over eight reference cycles
       after release at codes 1, 11 and 31 at both window ends); benches lock_tt, lock and cycles hold the
       bias on from t = 0 and close the loop with pfd_en.
     - Yes.
   * - 17
     - The lock rows could pass a loop that never acts: a preset within 0.09 mV of lock holds a flat 50 ps
       error.
     - serious
     - Every lock bench fails unless the mean error over the last ten cycles has moved from the start by
       at least half of it; the model-agreement rows compare the whole trajectory; the starting error's
       sign alternates over the corners.
     - Unit test of the lock measurement with a flat 50 ps trajectory; figure pull_in_pct (rows
       pull_in_typical and pull_in); rows model_agreement_typical and model_agreement.
     - Yes.
   * - 18
     - The divide-by-2 bench drove an ideal rail-to-rail trapezoid and simulated only 2.5 and 5.0 GHz
       inside the range, and fmin was the search floor.
     - serious
     - The clock takes the ring's own edge shape and swing at the corner, is swept from 2.0 to 5.5 GHz in
       one run judged period by period, and the range's ends are searched from there.
     - Rows div2_fmax and div2_fmin (bench div2); unit test with one period missing from a synthetic
       divide-by-2.
     - Yes.
   * - 19
     - The ring bench read each level one cycle after a vctrl step while the latch supply settles over
       1.5 to 2.5 cycles, and took 17 to 20 CPU minutes a corner.
     - serious
     - Four time constants of settling after each step, leakage from an operating point, and the bench
       within 8 CPU minutes a corner.
     - Bench ring, its own figures and the CPU time it prints.
     - Yes.
   * - 20
     - The results table mixed runs: figures from failed runs' band tables and later single-bench runs were
       credited to one CI run.
     - moderate
     - Every table is made from one full CI run and names it.
     - README and datasheet.
     - Yes, from the CI run named in each.
   * - 21
     - The CI budget did not add up: 210 to 220 CPU minutes with NaN retries, the cycles bench's own band
       search and faults that rerun their rows at every corner.
     - serious
     - The ring bench cut to 8 minutes a corner, faults aimed at short benches (the model-row fault
       excepted), the step capped where NaN is known, and the preset found in few ring runs.
     - The CPU time that every bench prints, summed in the README for the final CI run.
     - Yes; the sum against the budget is in the README.
   * - 22
     - A 2 mV preset error makes a healthy loop miss the 2 ps drift row (about 2.5 ps at gain 0.78).
     - serious
     - The preset is corrected by one Newton step from the open-loop run's fb frequency to within 0.3 mV.
     - Figure preset_offset_mv of benches lock_tt and lock (rows preset_offset_typical and preset_offset).
     - Yes.
   * - 23
     - An 80% pull-in rule would fail healthy loops with a static phase error near 10 ps.
     - serious
     - The rule is that the mean over the last ten cycles has moved from the start by at least half the
       starting error.
     - Unit tests of the lock measurement: a flat trajectory fails, one settling to 10 ps from 50 ps
       passes, one that settles inside the last ten cycles fails.
     - Yes.
   * - 24
     - The cycle-by-cycle sign test failed a correct loop near zero error, where the pump's own offset sets
       each cycle's net charge.
     - serious
     - Only cycles whose error is at least 15 ps are judged, and at least five must be.
     - Row lock_sign (bench cycles); unit test with a trajectory that crosses zero.
     - Yes.
   * - 25
     - divn's preset release could store 0000 at M = 8, so the first fb took two reference periods and the
       lock monitor recalibrated in 1 to 2% of starts.
     - moderate
     - Preset's fall is retimed inside divn by one flip-flop on its own clock.
     - Bench divn, figure release_errors over a sweep of the release phase at M = 8 (row divn_release).
     - Yes.
   * - 26
     - The model-agreement figure passed a model whose loop gain was far off: a linear loop stepped by
       50 ps scored 12.3% at 0.77 of the gain and 14.3% at 1.34, so the 20% row admitted a model outside
       the gain window on which the bandwidth rows rest.
     - serious
     - One loop-gain factor g of the model is fitted to the transistor trajectory by least squares, with
       a static offset fitted beside it. model_error_pct is the larger of the trajectory figure and
       100 |g - 1|, and g is printed.
     - Rows model_agreement_typical and model_agreement, rows model_gain_typical and model_gain (g within
       0.9 to 1.1, benches lock_tt and lock, every corner); unit test in which a model at 0.75 of the
       true gain passes on its trajectory alone and fails the row on g.
     - Yes.
   * - 27
     - The compared model was fitted to the run that it was judged against: its ring line passed
       through the vctrl that the transistor loop settled to, its delays came from that run's last
       cycles and its Kvco was a 6 mV secant, while the bandwidth rows used the model bench's own
       measurements.
     - serious
     - The lock benches measure the blocks with the model bench's code (benches/blocks.py) in a folder
       of their own, at their own band, and take from the transistor run only its initial state: vc1,
       vctrl, the starting error, and the ring's frequency at the preset from the open-loop run before
       the loop closes. The offset of the block measurement's lock point from the transistors' is
       printed on its own (model_lock_offset_mv), and so is the static phase offset of the fit.
     - Rows model_agreement_typical and model_agreement; unit test in which a Kvco 1.5 times too high
       in the block figures moves model_error_pct over 20%.
     - Yes.
   * - 28
     - The lock flag rose on a loop that was frequency-unlocked: lock was declared after 128 cycles
       within one count and the count re-centred, so any error below 1.56% read as lock, and the
       cold-start figure showed no phase settling.
     - serious
     - Lock needs the fb count within one of the reference count for 512 cycles from one starting point
       without re-centring (0.4%). The cold-start figure is the later of the flag and the time after
       which the model's phase error stays within 5 ps.
     - Logic bench cases with the ring 0.5% and 1% off frequency either way from release and the loop
       held open, so the error persists as on a railed loop, which must never show lock over 2048
       cycles; row lock_time with the phase condition (bench model prints both times).
     - Yes.
   * - M1
     - The power figure was taken over ten cycles that start 150 ps out of lock, and it left out the
       logic.
     - moderate
     - Power is taken over ten cycles started in lock with no phase error (bench cycles at tt), and the
       datasheet's power table adds the routed logic's power from the flow's own report at 250 MHz.
     - Row power (bench cycles, figure power_mw); figure flow.power_uw.
     - Yes.
   * - M2
     - The output buffer's per-edge jitter reaches the ADC whole, while only its 10 kHz to 125 MHz share
       is in the integrated figure.
     - moderate
     - The datasheet gives the buffer's per-edge jitter beside the integrated figure.
     - Datasheet, noise section.
     - Yes.
   * - M3
     - The dividers' and buffer's timing noise is thermal only, so it is an estimate and not a bound.
     - moderate
     - The datasheet and the model bench call it an estimate of thermal noise alone.
     - Datasheet, noise section.
     - Yes.
   * - 29
     - The spur budget left out the converter's gain error: at a = 0.001 a gain error d leaves a
       sawtooth of d times the modulus step at the reference rate inside the loop's bandwidth, so
       the planned 0.5% gave -40 dBc alone and -35.9 dBc with the nonlinearity's share.
     - serious
     - The gain is held within 0.15% (-50 dBc): the LSB is kept as Q, codes a reference period, with
       four fractional bits, K = Q / (M + a) with eight, and the code's fractional bits are
       noise-shaped by a first-order modulator.
     - Row frac_spur (model bench, every corner, at the listed fractions, from the converter's
       transfer measured on transistors and the gain that the foreground search left); row
       frac_logic (LSB from the search within 0.15% in the logic bench).
     - Yes at tt (-48.1 dBc) and ff_cold (-41.0 dBc, before any nonlinearity correction); not
       measured at ss_hot yet, with the cause in signoff/pending.
   * - 30
     - The detector's offset biased the gain and drove the nonlinearity table off range: the pump
       holds the PFD at its static phase error while the detector decides at its own threshold,
       so at a = 1/3 + 2^-14 and 2.5 ps of offset the LMS settled 1.2% low, and the table's mean
       integrated the offset.
     - serious
     - A 4-bit delay trim of about 2 ps a step on the detector's ref input, set in the foreground
       so that early averages one half in lock; the LSB search compares the two edges of a pair at
       the same threshold, so the offset cancels; the multi-bit regressor and the table's mean and
       slope removal come with the background calibration.
     - Bench bbpd (offset over the trim codes, rows bbpd_trim_order and bbpd_settle, every corner);
       the trim search in the logic bench (row frac_logic). The model bench cases with the
       detector's offset at 0 and 7.7 ps at a = 1/3 + 2^-14, 0.25 and 0.5 belong to the background
       LMS and the table.
     - Trim and foreground search yes; the LMS cases not yet, because the background calibration
       and the table come later (listed in signoff/pending).
   * - 31
     - The gain could not be learned near an integer: the loop follows the slow part of the
       converter's error, the LMS correlation fell from +1.0 at a = 0.5 to -0.29 at 0.001, and from
       a calibrated start at N = 10.02 the gain walked to +15% in 20 us.
     - serious
     - Only the LSB is learned, since the step 1 / ((M + a) fref) is known. The foreground search
       finds the code span of one half-rate period in integer lock at M, with every reference cycle
       alternating the converter's two retiming paths, so it does not depend on a. The background
       LMS will run only while a is at least 1/32 from an integer.
     - Row frac_cal (model bench, every corner: a cold fractional start at a = 1/2 for M = 5, 7
       and 9, LSB within 0.15%, then each listed fraction, N = 10.004 and 10.02 among them,
       written in turn while locked); row frac_jitter at the same cases.
     - One cold start for each M yes, with the other fractions written after it rather than
       each from a cold start; at ss_hot not measured yet (signoff/pending). The cases from a calibrated state with the background LMS and the spread at
       N = 10 not yet, because both come later (listed in signoff/pending).
   * - 32
     - The converter's code was still settling when the fb edge entered it: at N = 10 with the full
       down-spread and r near 1, fb entered 804 ps plus the pedestal before the reference edge,
       while the code changed on the falling edge and settled 1 ns later; m changed while divn
       loaded it and a half-change from 0101 to 0110 gave 7 or 4.
     - serious
     - The converter's own register loads code and sel on its output edge, about 3 ns before the
       next edge enters. divn takes a static m and a separate carry at its load. Because the
       converter's retiming flip-flop moves divn's load one half-rate period earlier, the carry
       reaches divn from a rising-edge register of clk_ref, at least 2 ns before the next load.
     - Row dtc_settle (converter bench, every corner, delay against the time from load); row
       divn_carry (divn bench, every corner, the carry changed at ten phases about the load at
       M = 4 and 9); row frac_logic (each edge's residue matched with the ratio divn used), which
       catches the fault frac_carry_late.
     - Yes.
   * - 33
     - A FRAC write while locked kept a stale band: locked at N = 18.2 with the target at 25% of a
       band's window, a write to a = 0.99 moved the output to 86% of the window without a slip, so
       lock stayed and nothing recalibrated.
     - serious
     - DIV, FRAC and MODE are shadowed and taken together when FRAC's top byte, MODE or DIV is
       written. A change of M + a by more than 0.5% drops lock and runs the band search again at
       W (M + a); a smaller one keeps band and trim.
     - Row frac_logic (logic bench: FRAC written by 0.4% and by 10% while locked, MODE switched with
       a nonzero FRAC).
     - Yes.
   * - 34
     - The calibrated LSB held for about 2 C or 0.7 mV: the ramp's current source had its gates on
       vdd, so the LSB moved by -0.084% per C and -0.23% per mV at tt, the 0.15% gain budget was
       gone after 1.8 C, and nothing calibrated again.
     - serious
     - The ramp's current is derived from a replica of the converter's own threshold detector,
       so the swing and the current track over supply and temperature (cells/dtc.sp). The
       search is to run again at every relock, and the background calibration tracks what is
       left.
     - Rows dtc_lsb_temp and dtc_lsb_supply (bench dtc at every corner: the LSB's change over
       20 C and 10 mV inside the specified range, at most 0.005% per C and 0.01% per mV); a model
       case in which the LSB drifts after the search.
     - Converter rows yes. The search at every relock and the drift case not yet, because they
       belong to the logic's next change and to the background calibration (signoff/pending).
   * - 35
     - Lock was asserted while the fb phase stepped by 0.6 to 1.3 ns: after the search the code
       dropped from the pair about 512 to the pedestal and later returned to 512 - K/2 + r K,
       and a MODE write to integer at a = 2^-20 stepped it by -560 ps.
     - serious
     - One mean code, 512, in integer mode, during the search and in fractional mode, so that no
       change of state moves fb; lock drops across any change of the mean code that is left.
     - Logic and model cases with a cold start within 0.5% of an integer and a MODE switch at
       a = 2^-20, judged by the largest phase error at the PFD while lock is asserted.
     - The model bench's cases and row locked_phase yes, unmet (1165 ps at tt, signoff/pending).
       The logic's fix and the logic bench's cases not yet.
   * - 36
     - The search failed on fast, hot parts: at ff, 0.735 V, passives at 0.8 and 125 C the LSB was
       0.878 ps and the range 0.898 ns, so Q passed 4096 and cal_failed was set.
     - serious
     - With the ramp's current referenced to a resistor and the detector's threshold, the LSB
       follows R times C and no longer the transistors' speed or temperature; the bank is sized so
       that the LSB stays above 0.98 ps (Q under 4096) over the whole supply and temperature range.
     - Row dtc_range_hot (bench dtc at ff_cold runs the same point at 125 C, range at least
       1.0 ns); the converter bench at ff, 125 C and 0.665 V among the crossings (make crossings,
       doc/crossings.rst).
     - Yes.
   * - 37
     - The converter's code register was dynamic and had no reset: a stored 1 leaked away in
       about 50 ns at ss_hot while load stopped during preset, and the power-up code was kept
       until the first release, while the models held the code forever.
     - serious
     - A static register that takes code 32 and sel 0 (the logic's value at reset and outside its
       modulator's run) while preset is high, and keeps any code until the next load; the model
       holds the same.
     - Row dtc_hold (bench dtc at every corner: a code held 10 us without a load, after reset and
       under preset, no bit may change); the logic bench around the model with the defined code.
     - Yes.
   * - 38
     - The LSB was referenced to the skew between the converter's two retiming flip-flops, which
       mismatch sets: over eight seeds at tt the skew ranged from -1.16 to +1.19 ps, 0.27% of gain
       at M = 9 for the worst seed.
     - serious
     - A search whose result does not depend on that skew (the roles of the two flip-flops
       swapped between two searches, which cancels it at one ratio).
     - Row dtc_mismatch_gain (bench dtc_mc at every corner, 16 fixed seeds: the gain error that
       the skew leaves at M = 10, at most 0.05%).
     - The mismatch run yes. The skew-free search not yet, so the row stays open
       (signoff/pending).
   * - 39
     - The background loops are off where the fractional spur is worst: near an integer the bow
       gives -38.9 to -40.2 dBc at M = 5, and the drift allowed then took the whole 0.15% gain
       budget.
     - serious
     - The eight-point table is measured in the foreground at every cold start. The drift budget
       is shared: at most 0.005% per C and 0.01% per mV, so that 10 C, 5 mV and the search's skew
       fit 0.15%.
     - Rows dtc_lsb_temp and dtc_lsb_supply; the corrected-spur row at the near-integer cases at
       every corner.
     - Drift rows yes. The table and its spur cases not yet (signoff/pending).
   * - 40
     - Leaving fractional mode or the spread stepped the phase by up to half a modulus step,
       because the code was forced to 512 while the residue stood elsewhere.
     - serious
     - The accumulator keeps its residue on leaving either mode, and the code holds
       512 + K (r - 1/2); the residue starts at 1/2 only under preset.
     - Logic and model cases that switch modes with the residue forced near 0.05 and 0.95.
     - Not yet: not built, and no row judges it yet.
   * - 41
     - A kept retarget under 0.5% stepped the phase at the PFD by 28 to 120 ps with lock high.
     - serious
     - A kept retarget is slewed at the spread's slope, or lock drops for a step.
     - The model bench's in-lock writes, judged by the phase error while lock is asserted.
     - The model bench's cases and row locked_phase yes, unmet (1165 ps at tt, signoff/pending).
       The logic's fix and the logic bench's cases not yet.
   * - 42
     - Where the residue takes few values, the LSB and the nonlinearity table cannot be told apart,
       so the LSB converged to the chord between two codes.
     - serious
     - The LSB and the table are updated only after the residue has visited every table segment
       within the averaging window, and the foreground table removes the chord's bias.
     - Calibrated cases at a = 1/2 and 1/4 in which neither loop may walk; the gain row at a = 0.3
       and 1/3 + 2^-14.
     - Not yet: they come with the background calibration (signoff/pending).
   * - 43
     - The case lists of the background calibration and the spread did not fit the CPU budget:
       84 cases a corner and about 4.6 ms of simulated spread a corner.
     - serious
     - The detector's offset runs at two fractions only, calibrated starts at the few-valued
       fractions and the drift case only, and the spread at N = 10 and 20 at every corner.
     - The CI schedule in the README.
     - Not yet: the cases come with the background calibration and the spread. The converter's
       new cases of this table (rows 34 to 38) are short, and their CPU is in the CI schedule.
