Design notes
============

These notes keep what was learned while the loop was built: the simulator's speed, which sized the
lock run, and each design failure met, with its cause and fix.

Simulator speed
---------------

The lock run was sized from measured ngspice speed with the kit's BSIM-CMG model, not from a guess.
``make speed`` (benches/speed.py) runs rings of two-fin inverters, each node loaded with 0.5 fF, for
2 ns at the typical corner, one thread a run. The figures below are from one such run on this machine.

.. list-table::
   :header-rows: 1

   * - stages
     - devices
     - max step
     - CPU s
     - simulated ns per CPU minute
     - us per device step
   * - 3
     - 6
     - 1 ps
     - 0.16
     - 768.7
     - 13.0
   * - 15
     - 30
     - 1 ps
     - 0.71
     - 168.9
     - 11.8
   * - 51
     - 102
     - 1 ps
     - 2.47
     - 48.6
     - 12.1
   * - 151
     - 302
     - 1 ps
     - 7.43
     - 16.2
     - 12.3
   * - 3
     - 6
     - 2 ps
     - 0.09
     - 1346.5
     - 14.9
   * - 15
     - 30
     - 2 ps
     - 0.40
     - 297.6
     - 13.4
   * - 51
     - 102
     - 2 ps
     - 1.48
     - 81.3
     - 14.5
   * - 151
     - 302
     - 2 ps
     - 4.46
     - 26.9
     - 14.8

The cost is close to 12 to 15 us of CPU for each device and time step, whatever the device count,
so device evaluation dominates and the matrix solution does not. Idle devices cost as much as busy
ones (a ring with 400 idle devices beside it ran five times slower), and ngspice's bypass option did
not change that. Every block was therefore given a device budget, and the calibration counter and
the programmable divider use hand-made flip-flops rather than the kit's cells, which bring 24 devices
and their layout parasitics each. The whole loop has 579 transistors, and its 250 ns lock run at tt
took 1080 CPU seconds at a 2.5 ps largest step (bench lock_tt).

Design failures
---------------

Divide-by-2 without regeneration
   The first cut had 1.2 kOhm loads and 4-fin cross pairs, so gm R at balance was 0.48 and a kick
   died away. Hold pairs of 10 fins at low current density with 6 kOhm loads give a gm R of 2.15 or
   more in every div2 run (ss_hot with R x0.8 at 125 C is the worst).

Divide-by-2 racing through on slow edges
   With equal sample and hold clock switches and edges at 15% of the period, both latches were open
   together near the clock crossing, and the stage divided by 1 below about 0.5 GHz (for about ten
   cycles at 1.25 GHz at ss_hot, R x0.8, 125 C, with 4-fin hold switches). Hold switches of 6 fins
   against sample switches of 2 fins make the hold path win at the crossing, which is the weighting
   used in "A 40-GHz Frequency Divider in 90-nm CMOS Technology", section II.

Divide-by-2 start-up
   A perfectly symmetric deck holds the divider at balance for ever. Benches start it with clkp high
   and a 2 mV kick on qp and qn about the slave's balance level. A 50 mV kick charged the converter's
   coupling capacitors apart and left a duty error of 0.8 points after 24 cycles.

Converter duty under mismatch
   With 1-fin stages the converter's duty spread over the fixed mismatch seeds was 48.5 to 51.1% at
   tt. Stages of 4 fins bring it to 49.3 to 50.4%. A slower coupling (100 fF, 200 kOhm) was worse,
   because each side no longer settles to its own trip point between edges. At ss_hot the converter
   still moves the duty by 1.0 point under mismatch, on its 1% budget.

ngspice stopping on a NaN
   BSIM-CMG's Newton iteration can reach NaN at steps of about 5 ps and more, most often at -40 C,
   and ngspice then stops with "Timestep too small" and names a wrong node. Gear integration, KLU and
   tighter tolerances did not help. Every bench caps the step (2 ps in the divider benches, 3 ps in
   the loop, at most 5 ps in divn) and repeats a stopped run at half the step.

divn's first counter gate
   With the enable at the top of the NOR3 stack, the stack's inner nodes floated while the counter
   was gated, and ngspice failed at the first enable. The clock now sits next to vdd and the enable
   next to the output, so no node floats.

divn's fb pulse width
   With a symmetric output inverter, fb was high for only 1.009 input periods. A 1-fin pull-down
   against a 2-fin pull-up gives 1.026 periods, so the PFD always sees a full pulse.

PFD reset pulse over corners
   A reset path made only of gate delays spread from 30 ps at ff_cold to 52 ps at ss_hot. A resistor
   into a gate capacitance, which varies less over corners, now sets the pulse (33 to 47 ps).

Pump replica loop unstable at code 1
   With a fixed amplifier tail, the Miller zero of the replica amplifier fell below its crossover at
   code 1. The tail is now fed from pbias, so it scales with the code.

Static phase error from switch charge
   With 12-fin steering switches, code 1 had 11 ps of static phase error from about 45 aC of switch
   charge that does not scale with the code. Switches of 8 fins bring it to 5.9 ps at tt.

Preset settling too slow
   With 24-fin tap and preset switches, the source resistance was 2.2 kOhm at ss_hot and vc1 took 43
   reference cycles to settle. Wider switches and a 2.8 kOhm ladder (about 1.1 kOhm in all at ss_hot)
   give 27 cycles. Parking the pump's dump node on vctrl under preset loaded vctrl through a weak
   switch, so it is parked on vset.

Behavioural ring model stopping
   The first behavioural ring drove its outputs from ideal sources and integrated phase as a current
   of 5e9 A into 1 F, and ngspice stopped when it drove transistor loads. The integrator then took
   the frequency times 1 nA into 1 nF, and the outputs drove through 200 Ohm, like an inverter. The
   behavioural SPICE blocks have since been removed, because no lock run may use a behavioural ring
   or divider, and the real-number models in SystemVerilog took their place.

Lock run over its CPU budget
   At a 2 ps largest step, the lock bench with the behavioural ring and buffer that it then had (every
   other block on transistors) took 1006 CPU seconds for 250 ns at tt,
   so with the transistor ring it would have passed 19 minutes. At 3 ps (67 steps in a 5 GHz cycle)
   the same run took 737 s and its phase error stayed within 0.8 ps of the 2 ps run. The lock bench
   runs at 3 ps.

Ring range too narrow at ff_cold
   The first ring had a bank of 2^k x 0.5 fF on each inner node and ran from 2.09 to 9.02 GHz at tt.
   At ff_cold it ran from 3.53 to 13.4 GHz (ring bench, ff_cold), 1.5 times faster, so N = 10 and 12
   had no band at all there. The bank now starts from 2^k x 0.65 fF, with each capacitor sized up so
   that its switched step stays binary against the wire and drain capacitance left on its switch node,
   and the switch fins double with the bit to hold every bit's RC near 4 ps.

Ring gain bending across the window
   The foot device on vctrl gives most of its gain in the lower half of the window and the latch
   supply device most of its gain in the upper half. Their sizes are set together (144 and 60 fins),
   so that their sum holds the local gain in the middle half of the window near the chord
   (figure kvco_local_dev_pct of the ring bench).

Ring and chain benches stopping on NaN
   The ring bench first let the step grow to a fiftieth of the period, up to 5 ps. Almost every band
   slower than band 20 then stopped on a NaN and ran again at half the step, and the bench took
   16 CPU minutes at tt. With the step capped at 2.5 ps no band stopped, and the bench, with fewer
   settling cycles, took 12 CPU minutes at tt. That is still over its 5-minute budget.

Divider chain check too short at the slow extreme
   At band 127 and 0.36 vdd the chain run ended after three fb edges, because divn takes up to 16
   half-rate cycles to find its count from the operating point, and the check wants four. The run now
   allows 40 ring cycles for start-up.

Lock run stopped late
   The first whole-loop run at a 3 ps step stopped on a NaN at 190 ns of 248 ns, and its repeat at
   1.5 ps ran past the time allowed. The lock bench now starts at 2.5 ps and repeats a stopped run at
   2.0 and then 1.25 ps. At 2.5 ps the run at tt took 1080 CPU seconds.

Ring bench past its time limit
   In the CI run of commit 816d982 the ring bench took 1210 CPU s at tt and ran past its 30-minute
   limit at ss_hot, where the bands are slowest, because every band was held to a 2 ps step. The
   NaN stop depends on the corner: ss_hot ran every band at 4 ps without one, while ff_cold needs
   about 2 ps. The bench now starts at 4 ps and shortens the step for the rest of the run after each
   NaN stop, and its limit is 60 minutes.

Counter check refusing a good level
   The chain check read the counter's outputs as logic levels and refused any level below 0 V, so at
   ff_cold it stopped on a bit that sat at -10 nV. Levels down to -0.1 vdd now read as a 0.

Ring leakage read high
   The bench averaged the vctrl current over samples in the second half of each level, not over whole
   cycles, and so took in the charging current of the foot and latch-supply gates: it printed 15 nA
   at tt. It now integrates over the measured whole cycles. Operating-point runs of the ring put the
   leakage at 0.07 nA or less at every corner.

Release kick from a stopped pump
   With nbias, pbias and ndn pulled off under preset, vctrl moved 2.2 to 7.2 mV at codes 11 and 31
   at tt after release, even with the PFD enable kept apart from the bias, because DN came back only
   as the replica amplifier slewed ndn up from vss. Under preset the pump now idles into its dump
   node with the bias and the replica loop running, and the movement is 0.63 to 0.69 mV at the three
   corners (bench pfd_cp, figure release_kick_mv).

UP switch opening late
   The PMOS UP switch opened later than the NMOS DN switch, so DN carried about 2.5 ps more charge a
   cycle, and code 31 had +2.3 ps of static phase error at tt. A 4-fin pull-down on upb brings it to
   +1.3 ps and the release kick at code 31 from 0.85 to 0.66 mV.

PFD and pump bench over its CPU budget
   A lone operating point of the pump decks falls back to gmin stepping, and the static-phase
   bisection took 6 to 10 runs a point, so the bench took 282 CPU s at tt under load. The runs are now
   seeded from one vctrl sweep a code, the zero-charge offset comes from a straight-line fit, and the
   spur is read from the release runs (104 to 164 CPU s). A seeded operating point of the static-phase
   runs ended in NaN at ss and -40 C, so such a run starts again unseeded.

divn's preset release
   Preset's fall could land in the state flip-flops' aperture at M = 8, where the held state and the
   next differ in all four bits. A flip-flop on divn's own clock now samples preset before the load
   gate, at the cost of one more half-rate edge before the first fb edge (13 transistors). The
   release sweep (eight phases 50 ps apart) finds no wrong first period at any corner.

Divide-by-2 bench on the ring's own clock
   The bench replays one cycle of the ring's outp and outn, taken from a short ring run at the corner
   and reduced to the 28 to 30 points that keep it within 5 mV, through the ring output inverter's
   resistance at that corner. Every replayed point forces simulator steps, and the reduction cut a
   run from 200 to 135 CPU s under load. With the step capped at 4 ps the sweep stopped on a NaN at
   tt, so the cap stays at 2 ps. Near fmax the output delay can pass one input period, so each output
   edge is moved back by the mean delay before the period-by-period check.

Converter duty under mismatch
   At ss_hot the converter moved the duty cycle by 1.39 points on the worst seed, and by 0.36 points
   with no mismatch at all. A first stage of 8 fins and a converter with every device doubled helped
   little (the latter at twice the power). Splitting the mismatch showed both the divider (0.53 to
   0.87 points) and the converter (0.99 to 1.11 points) matter. The output pull-up and its dummy at
   9 fins in place of 7 re-centre the converter, and the worst shift over 20 seeds is 0.98 points.

Ring bench reading during settling
   The latch supply's time constant, measured after every vctrl step, is 15 to 133 ps (ff_cold band 0
   at the window bottom to ss_hot band 127 at the top), not the 300 ps first estimated. The bench
   settles four of them after each step and each band switch. Bands entered on a carry (16, 32, 48,
   80, 96, 112) still settle longer, because the bank plates that float when four or more bits turn
   off take about a nanosecond. Band 96 at ff_cold spans 15.46% settled and read 15.66 to 16.27% in
   the bench, which leaves the overlap and inset margins alone.

Divider chain check failing a healthy chain
   At tt, band 0 and N = 20 the chain check counted 20, 19 and 20 ring cycles in three fb periods,
   because fb sat within 2 ps of a ring edge while the chain's delay drifted after a cold start. The
   fb boundaries are now shifted by one common offset to halfway between ring edges.

Whole-loop operating point
   The core's operating point fails at ss_hot (NaN at the bias amplifier, and at the PFD's reference
   buffer in the closed deck even with nodesets) and at ff_cold (NaN at ref). Every core run now
   starts with uic from the bias and pump's own operating point, with the PFD outputs idle and the
   supply and controls at their levels. The uic start leaves vctrl settling into C1 over about 4 ns
   and the ring-to-fb delay drifting 6 ps over about 10 ns, so an fb period read at 4 to 8 ns gave
   Newton steps of up to -7.5 mV at ss_hot. The loop now closes on the first fb edge after 16 ns,
   and the Newton step aims at vctrl's settled value, which leaves every preset within 0.1 mV.

Lock run too short for its settling check
   The filter zero (R C1 = 120 ns) leaves a slow undershoot tail, so 60 reference cycles missed the
   five-cycle settling margin by one or two cycles. The lock benches first ran a fixed 75 cycles.
   A run outside CI at ss_hot and N = 14 from a 120 ps start then met its margin by exactly five
   cycles, so a fixed length could not be trusted. The lock benches now run the closed loop in
   ngspice's pipe mode, stopped every five reference cycles from cycle 40 on (stop when, resume),
   and end once the settling rule and its margin are met, or fail at 150 cycles.

NaN at ff_cold in the loop
   The loaded ring and the whole core stop with "timestep too small" at a 2 ps step at ff_cold, and
   the ring bench's sweep stops there at 2 to 3 ps, so those runs are capped at 1.5 ps.

Divider delay in the model
   The real-number divide-by-2 toggles on the ring's rising edge, while the transistor divider
   toggles on the fall of outp, so the half-rate edge came 132 ps after a rising edge at tt. That
   broke the model's check that the delay stays under half a ring period. The benches now measure
   the delay from the latest ring edge of either polarity (about 35 ps), and the model checks it
   against the whole ring period, since the delay also holds the level converter's.

Pump operating point read low
   One pump operating point at ff_cold read DN 6% low (33.3 against 35.6 uA) with node voltages equal
   to its neighbours'. vntol = 1e-8 on the model bench's operating-point decks fixed it.

Lock monitor with a stopped fb
   The fb Gray counter stayed unknown in simulation, because a reset held from time zero with fb
   still gives the counter no edge, and lock was then declared on x. The counter is now cleared by
   preset, which reset also raises, and divn holds fb still under preset.

Icarus after a fatal error
   After a $fatal raised in a package task, Icarus kept printing errors (five CPU minutes in one
   run). The logic bench and the model's driver stop a run at its first failure line.

Real-number ring too slow
   The first ring model took 18.9 CPU s for 10 us, because Icarus spends about 0.3 us on each real
   statement and 3 us on each $exp. The model now places rising edges only, with one exponential an
   edge and a fourth-order time estimate refined only where its error could pass 0.02 fs, which
   leaves the edges unchanged at femtosecond resolution (1.7 to 3.3 CPU s for 10 us). Reading
   $realtime inside a package function gave wrong values in Icarus 13, so time is read only inside
   modules.


Pump operating point at ss and -40 C
   At the slow and cold crossing every start method of ngspice failed on six pump decks (the
   code-31 sweep that seeds the static-phase runs among them), and a failed run ended with every
   node at NaN. A plain op at each window point and a supply ramp from 0 V both reach the same
   state, so the circuit has its operating point. Those decks converge with noopiter, which skips
   the plain Newton start, but that option breaks the code-1 sweep where it is the default. The bench
   reruns a deck once with noopiter only when its log says the operating point failed, and row
   release_kick_cold keeps the case. A release deck that fails on noopiter as well runs once more
   with nodesets (see the next note).

Static phase at code 1 with fast transistors and high resistance
   At ff, -40 C with R and C at 1.2 (a crossing) code 1 had 11.27 ps of static phase error against
   the 10 ps stretch row. Each dump switch leaves charge on its source node (upsrc, dnsrc) as it
   opens, and the output switch then passes it to vctrl. The PMOS side left about 40 aC a cycle more
   than the NMOS side, while holding the dump node at vctrl with an ideal buffer removed only
   3.6 aC. Ndndump was widened from 8 to 11 fins to even the two. Bench pfd_cp (``signoff sim`` runs
   on the work tree over commit 794482c) then gave 6.05 ps at that crossing, 2.99 ps at tt, 4.09 ps
   at ss_hot and 2.97 ps at ff_cold, with a smaller release kick and spur at each and the currents
   unchanged. A 2-fin dummy on upsrc did as well on charge (1.0 ps) but its shorted device left the
   currents deck without an operating point at tt and at ss and -40 C. Two parts of the bench had
   to change with the mend. The slope check of a static-phase point now judges only steps that
   move at least 20 aC at the pump current, because code 1 carries 3 to 4 aC of charge noise, and
   the first step is always that large. At ss and -40 C the code-1 release deck at the window top
   found no operating point even with noopiter, so the bench runs such a deck a third time with
   the pump's nodes seeded from its own converged code-1 sweep.

Ring gain bending at ss and -40 C
   At the slow and cold crossing the local gain in the middle half of the window is 1.28 times the
   chord in bands 0 and 64, and 0.67 to 0.90 times it at the window ends, 28.8% off against the 8%
   budget. The loop gain moves that much with vctrl there. The five-times ring bends as much (28.5%
   in the ring bench at that crossing), so the loop's bandwidth and margin at the crossing are now
   rows of the model bench (see Bandwidth at ss and -40 C).

Pump noise with both switches on
   The noise budget needs the pump's operating point with UP and DN both on, as during the PFD's
   reset pulse. At ss and -40 C that point did not converge, even with noopiter, because the pump's
   dump node is then held only by off switches. In a transient Cdump holds it. The noise deck adds a
   noiseless resistor (noisy=0) from the dump node to vctrl, 1 GOhm with the switches on and 1 TOhm
   idle, which moves the spectra at tt by less than 1e-5. It is part of the testbench, not of cp.

Ring flicker summed by node
   The first ring estimate took the square root of each node's total flicker density against the
   ISF. The PMOS and NMOS on a node conduct on opposite edges, where the ISF has opposite signs, so
   their flicker cancelled in the cycle mean and the free-running flicker jitter at tt and N = 20
   read 69 ps instead of 263 ps. Each device's flicker now adds as its own square, because the
   devices are independent sources.

Model bench over its CPU budget with the noise budget
   With 12 kicks on a1 and 12 on outp and a 4-cycle tail, the model bench took 495 CPU s at ss_hot
   and at ff_cold on a loaded machine, over 8 minutes. Ten kicks on a1, eight on outp and a 3-cycle
   tail brought ss_hot to 393 CPU s. The jitter at single N moved by up to 3% with the kick set,
   which is the estimate's sampling error.

Lock runs cut to 50 cycles
   To save CPU the lock benches were tried with 50 reference cycles after the step instead of 75.
   At tt and N = 20 every row passed (settling margin 7 cycles), but at ff_cold and N = 10 the
   settling margin was 2 cycles against 5, because the filter zero at R1 C1 (120 ns) leaves a slow
   tail. The runs stayed at 75 cycles, until they were made to run until settled (see Lock run too
   short for its settling check): in the CI run of commit d0c0faf they ended after 40 to 55 cycles
   with the five cycles of margin met, and the benches and faults printed 136 CPU minutes against
   the 312 of the CI run of commit 1865526, a day whose simulator speed was not measured.

Ring gain linearity, three attempts
   The local gain in band 64 at ff_cold strays 7.9 to 8.1% from the chord against an 8% budget,
   because the latch supply's gain peaks in the middle of the window. Three sizes were run through
   the ring bench on a copy of the cell. A latch supply of 16 fins always on and 100 on vctrl moves
   the peak up the window (3.2% at ff_cold) but gives 7.5% at ss_hot and narrows the ss_hot span to
   7.98%, under its 8% floor. Half that step, 12 and 80 fins, gives 5.6% at ff_cold, 6.1% at ss_hot
   and 2.9% at tt, with every ring row met, but 26.0% at ss and -40 C against 28.8% now. Stacking the
   vctrl devices does nothing (8.1%), because both sit in deep triode, where a stack acts as one
   longer device with the same gate dependence. The 12 and 80 fin ring was not put in the cell then,
   because every bench that holds the ring must be run again with it, and the ss and -40 C crossing
   would still miss. A scaled form of it, with less on vctrl, went into the five-times ring (see
   Latch supply of the five-times ring).

Bench values through .param moved figures
   When the benches' decks moved into benches/decks, the first versions set every swept value
   through a .param line used in braces. ngspice prints such a value back into the line and reads it
   again, and about half of the values came out one unit in the last place away from the same number
   written plainly (0.7 became 0.7 - 1.1e-16). The time-step sequence followed, so at tt the ring's
   local-gain deviation moved from 3.036 to 2.861%, the pfd_cp static phase from 6.507 to 6.543 ps
   and the lock benches' preset vctrl by 1 uV. The ring probes, pfd_cp, the model and the lock decks
   now take their values as plain numbers written into the source, .ic and .tran lines, exactly as
   the scripts wrote them before. The dividers, the ring's chain runs and the leakage runs keep
   their .param lines, because every figure they print came out the same at tt.

Logic flow padding its paths for hold
   The first routed run of pll_ctrl gave its port delays against clk_ref at the port and repaired
   hold to a 20 ps margin. Once the tree was built, its 65 to 80 ps latency at the fast corner made
   the input paths miss hold, and the margin added short register-to-register paths, so 232
   endpoints were repaired with 240 hold buffers, 2387 cells in all. The slow corner's setup slack
   was 187 ps. The port delays now count from the mean clock arrival at the registers
   (at_mean_arrival), because the host's flops hang on the same tree, and the margin is 5 ps. The
   same block then took 4 hold buffers, 2150 cells, and met setup by 264 ps (scratch runs at a
   placement density of 0.60 without cell padding, not from sign-off).

Layout fault caught only as a crash
   The first layout fault created clk_ref on a port named clk, as the kit's example constraints do.
   at_mean_arrival refused the virtual clock when synthesis first read the SDC, so the flow bench
   stopped with no figures. In the CI run of commit 40d4077 the sign-off did not count that as
   caught, because no item of flow_setup went from pass to fail with a value. The fault now swaps
   the two clocks' ports, so the block routes and its setup slack reads -2.433 ns at the slow corner.

Lock flag on a frequency-unlocked loop
   The lock monitor declared lock after 128 cycles within one count and then re-centred its
   difference, so any frequency error under 1.56% read as lock. In the logic bench the old RTL
   claimed lock 129 cycles after release with the ring 0.5% fast and 230 cycles after release with
   it 1% slow (logic bench runs on the work tree, RTL in Icarus). Lock now needs 512 cycles within one count from one starting point, with no
   re-centring, and the new cases at 0.5% and 1% either way never show lock over 2048 cycles.

Model comparison fitted to the run it was judged against
   The lock benches drew the model's ring line through the vctrl that the transistor loop settled
   to and took the delays from that run's last cycles, and the trajectory figure passed a linear
   loop at 0.77 of the gain with 12.3%. The model now takes the model bench's own block
   measurements, and a fitted loop-gain factor g counts in the agreement figure. Three things
   turned up on the way, in runs of single benches at one corner (``signoff sim``) on the work tree
   before commit d0c0faf, schematic and model, not in CI.

   The core deck ran 0.031% faster than the block deck at the same vctrl at tt (0.46 mV of lock
   point). Most of it is the step cap: the core runs at 2.5 ps and the block deck at 1.5 ps, and at
   ff_cold, where both run at 1.5 ps, the two agreed within 0.003% (0.03 mV), while a core run
   at 2.0 ps read 0.019% fast. Started from the transistors' vctrl on its own lock point, the model
   met a frequency step that the transistors never saw, which moved g to 1.19 at tt. The model's
   ring now runs at the open-loop run's frequency at that run's vctrl, a part of the initial state
   measured before the loop closes, and the lock-point offset is printed on its own.

   The transistor loop settles to its own static phase error (+2.5 ps at tt, +6.6 ps at ss_hot),
   while the model settles near zero. A constant offset fitted beside g gave g = 1.08 at tt with an
   rms residual of 0.54 ps. Taken as a shift of the detector's zero, the offset enters through the
   loop's response, and the fit gave g = 1.048 with 0.16 ps rms.

   The sweep's local gain comes from a 49 mV step, 2.4% above the gain about the lock point at tt
   and 1.7% below it at ss_hot, and its lock point sat 0.1 to 0.5 mV off after 1.2 ns of settling.
   At ss_hot g read 1.106 against the 0.9 to 1.1 row. The model bench now measures each lock point
   and its gain again on two levels 2.8 mV either side, settled 1.8 ns, and the bandwidth rows use
   that gain. In the CI run of commit d0c0faf g read 1.005 (ff_cold) to 1.085 (ss_hot), with the
   bandwidths about 2% lower than with the sweep's gain and the model bench 30 CPU s longer a
   corner.

A larger step at ff_cold
   The lock bench at ff_cold runs at a 1.5 ps step and is the largest CPU share. These runs were made
   by hand with ngspice on the bench's closed-loop deck cut to about 8 reference cycles, and once as
   the whole bench under ``signoff sim``, on the work tree before commit d0c0faf. The NaN stops at
   2.0 and 2.5 ps end with "timestep too small, trouble with node ref". A 1 TOhm shunt on every node
   (rshunt) carried a 50 ns run at 2.0 ps to its end, with every phase error equal to the run
   without it to 0.0001 ps, but the whole lock run at 2.0 ps still stopped at 16.2 ns, 30 ps after
   the first reference edge. Raising gmin to 1e-11 or lowering xmu to 0.3 did not help, and the
   shunt stopped at 2.5 ps (ff_cold) and at 4 and 5 ps (tt, N = 10). The cap stays at 1.5 ps and
   the deck has no shunt. Tolerances were tried too: reltol = 2e-3 held at tt (0.009 ps) but moved
   ff_cold by 0.92 ps, and KLU or fewer saved vectors saved about 1%.

Flow rerun from synthesis
   A flow run rebuilt every stage from synthesis when an RTL file's time stamp changed during its
   detailed routing, because the stock finish target checks its dependencies. The script now runs
   each stage after synthesis through the flow's do- targets. Detailed routing takes about 215 of
   the flow's 320 CPU s (``signoff sim`` runs of bench flow on the work tree) and ends at 0
   violations after four iterations.

Ring's share of the jitter
   With 12-fin stages the ring gave 1.74 to 3.06 ps of the jitter estimate over the corners,
   against the plan's 1.5 ps, and the total read 3.16 ps at ss_hot against the 3 ps stretch row
   (CI run of commit d0c0faf). Every device and capacitor of the ring was made five times larger,
   so the node charges and the noise currents grow together and the phase noise falls by 7 dB.
   Only the wire loads and the dividers' and buffer's inputs stay as they were, which raises band 0
   by 5% and leaves band 127 within 1.2%. In the CI run of commit ad10d8f (model estimate from
   simulated sensitivities and device noise) the ring's share is 1.03, 1.37 and 0.79 ps at tt,
   ss_hot and ff_cold, and the total 1.26, 1.56 and 1.04 ps, all at N = 10. The ring draws 2.50 mW
   at 5 GHz at tt (ring bench, same run), against its 3.0 mW budget.

Latch supply of the five-times ring
   The latch supply of the first ring, scaled by five, bends the gain at ff_cold as before (8.1%).
   The 12 and 80 fin supply of the attempts above, scaled to 60 and 400, gave 5.8% at ff_cold and
   6.9% at ss_hot, but its largest span at ff_cold read 16.2% against 16%. Ring bench runs at ss_hot
   and ff_cold on copies of the cell (work tree over commit 794482c) with 380, 360 and 340 fins on
   vctrl gave the spans 15.97, 16.13 and 15.57% at ff_cold and the local gain 5.2, 4.8 and 4.4%
   there. The span reads about 0.3% high in a band entered on a carry while its plates settle, so
   it does not fall evenly with the size. The cell has 340 fins, with 8.2% the least span at ss_hot,
   4.4% the local gain at ff_cold and 6.5% at ss_hot.

Bandwidth at ss and -40 C
   At the slow and cold crossing the model bench gave 14.01 to 14.33 MHz with K = 165 on the
   five-times ring (work tree over commit 794482c), against the 13.5 MHz that keeps a tenth of the
   bandwidth range to spare there. K is centred on the three corners and that crossing together:
   the bench's own choice (``python3 benches/model.py --centre``) gives 149 over the four runs, and
   151 to 153 give the same trim codes with 12.82 MHz at the crossing and 9.68 MHz least at the
   corners, evaluated on those runs' block measurements. K is 152, the middle of that range. The
   1.27 gain stack is then no longer centred at every corner, so its low end reads 7.885 to
   8.003 MHz (listed in signoff/pending). In the CI run of commit ad10d8f the crossing gave 12.45
   to 12.75 MHz and the corners 9.62 to 11.34 MHz.

Supply pushing
   The ring runs from the supply, and the five-times ring moves by 1.9 to 3.7 GHz/V of supply at
   tt with vctrl held, about 1.15 times its gain on vctrl (ring bench on the work tree over commit
   794482c). A supply noise of 1 mV rms, white to 125 MHz, adds about 6 ps rms through the loop at
   tt, a model estimate, so the ring's supply must be far quieter than that. In the CI run of
   commit ad10d8f it read 6.4, 9.8 and 2.9 ps at tt, ss_hot and ff_cold.


Preset offset with the five-times ring
   The lock benches start the core from uic with vctrl and vc1 at the preset value. With the
   five-times ring, vctrl stood 7 mV above that value on the first time point and the filter kept
   0.27 to 0.48 mV of it (the open-loop run's settling), so the mean vctrl over the last ten cycles
   sat 0.37 mV (tt), 0.40 mV (ss_hot) and 0.46 mV (ff_cold) from the initial value, against the
   0.3 mV row, while at tt it sat within 0.01 mV of the lock point that the Newton step had aimed
   at (``signoff sim`` runs of benches lock_tt and lock on the work tree over commit 794482c). The
   start-up is the same in the open-loop run and in the closed loop up to the loop's closing, and
   the model comparison already starts from vctrl as the loop closes. The row now judges that value
   (the initial value plus the open-loop run's settling), and the offset from the initial value is
   printed beside it. In the CI run of commit ad10d8f the row read 0.0008 mV (lock_tt), 0.019 mV
   (lock, tt), 0.136 mV (ss_hot) and 0.014 mV (ff_cold), and the offset from the initial value
   0.37 to 0.46 mV. Starting the ring's latch supply and foot at their running levels did not
   change the settling (0.373 against 0.372 mV at tt), so the kick's source was not found.

Model bench without an operating point at ss and -40 C
   With the 11-fin Ndndump, the model bench at ss and -40 C stopped on its PFD deck (PFD and pump
   at code 11, vctrl held at the lock point of N = 20), which found no operating point at its step
   or at half of it (``signoff sim`` on the work tree over commit 794482c). The deck converges with
   noopiter, as the pump's own decks there do. The bench now reruns a transient deck once with
   noopiter only when its log says the operating point failed, and a second failure still fails
   the bench. In the CI run of commit ad10d8f the PFD deck converged on that rerun.

Divider sensitivity not monotonic in amplitude
   A plain bisection over the sine amplitude gave wrong minima, because at tt from 2.0 to 3.0 GHz
   the divide-by-2 divides at 2.5 to 5 mV, fails from about 5 to 12 mV and divides again above
   that (scan in the runs of ``make sensitivity`` on the work tree over commit 794482c). The
   search now steps down from the rail by 1.5 times until the first failure and bisects that
   bracket, so the curve is the least amplitude above which every amplitude tried divides, and the
   island of division below it is left off the curve.

Detector that did not regenerate
   The detector's first flip-flop was divn's true single-phase kind alone. When fb_dtc's edge
   came just after the clock, its precharged node stopped halfway and early was not valid by the
   next falling clk_ref edge. A keeper on the output node made it regenerate but left about 2 ps
   of hysteresis. A latch on the precharged node, which is precharged every cycle, regenerates
   without memory, and driving the output stage from a two-inverter copy of that node took the
   kickback of the output edge off it (hysteresis 0.10 ps at tt, bench bbpd on the work tree over
   commit c88b1c5).

Detector trim steps that did not add
   NMOS-switched capacitors on a falling node of the ref delay came in late in the edge, and the
   0.15 fF wire load of each switched node made the low bits count too much: steps ran from 0.7
   to 4 ps and once out of order. PMOS gates with source and drain tied to the trim bit, on the
   rising middle node and with no node of their own, give 1.7 to 2.5 ps a step in order at every
   corner. The flip-flop still takes a data edge about 20 ps after the clock as early, so the
   fb_dtc path carries a 62-fin held-on gate to centre the middle code.

divn slowed by the carry's flip-flop
   The first carry gate read q0, the start of the borrow chain, and the seventh flip-flop added
   clock load. Together they took the highest count rate at ss_hot from 9.92 to 9.63 GHz (the
   count went 8 to 15 at 9.92 GHz, bench divn on the work tree over commit c88b1c5). The clock
   buffer's output stage went from 2 to 3 fins and the carry term is now made from qb0 through a
   small NOR gate, which restored 9.92 GHz.

Converter delay that remembered earlier codes
   An open capacitor's plate floated and was pulled below ground by the ramp, so the delay of a
   code depended on the codes before it (up to 11 ps). One-fin PMOS ties for each unit hold open
   plates to the ramp node. A second out pulse at ss_hot came from the bank switching at load,
   which pulled the ramp back across the threshold; the crossing now counts only while the start
   latch is set, and out comes from a fire latch and a pulse timer.

Converter's sel step off by 5 ps
   The delay through sel = 1 was not one half-rate period more than through sel = 0, first by
   -4.8 ps (an AND-OR-invert selection) and then by +5 ps (both flip-flops' outputs reaching the
   timed node through the latch). Mirrored NAND stacks into a NAND and a separate busy gate
   brought it to 0.05 to 0.12 ps at the corners, which is 0.03% of the smallest step.

Converter nonlinearity
   The converter bows by 4 to 5 LSB at tt and ff_cold (1.2 LSB at ss_hot), because the
   threshold detector's delay depends on the ramp's slope, which falls as the code rises. A
   slower precharge driver flattened tt to 0.7 LSB but bowed ss_hot to 4.9 LSB, so the design
   was kept and the bow is left to the nonlinearity correction that comes with the background
   calibration.

Converter noise over corners
   The ramp's noise falls only as the square root of its current, so the 0.2 ps budget, met at
   ff_cold (0.11 ps) and at tt within 3% (0.205 ps), would need about four times the current
   (near 1 mW) at ss_hot, where the estimate is 0.40 ps. The current was kept, and the noise
   is carried into the fractional jitter estimate.

Converter ramp current on a servo at reduced overdrive
   The first servo drove a three-device stack (150 fins each) from a replica of the detector's
   threshold. The LSB then held within 0.006% per C and 0.007% per mV, but the delay noise at
   code 512 rose to 0.223, 0.430 and 0.126 ps at tt, ss_hot and ff_cold (dtc bench, schematic),
   8 to 15% above the stack with its gates on vdd. The servo's gate must stay under vdd at ss
   and -40 C, so the stack runs at less overdrive and its channel noise per unit of current
   rises. The ramp source now takes about half its current through a plain resistor, whose
   noise is 4kT/R at the 0.35 V left on tail, and the rest through a degenerated device on the
   servo's gate.

Converter ramp source that left regulation when cold
   A single 900-fin device with 200 Ohm of degeneration met the noise, but at ss and -40 C the
   switch left only 0.27 V on tail, the steered device went into triode and the servo's gate
   reached vdd, so the LSB was no longer regulated there. The same 20 nm device moved its
   current with its drain voltage, which differs between the ramp and the replica, and the LSB
   drifted by 0.06% per C. The switch is now 360 fins (tail 0.30 V at ss and -40 C), a fixed
   resistor takes 35 to 65% of the current, and the servo's gate keeps 0.08 V under vdd there.

Converter LSB that fell with supply
   With the ramp's fixed branch an exact 1/180 copy of the replica's, the LSB fell by about 0.02%
   per mV at tt and ff_cold, although the replica's current followed the ramp's within 0.03% per
   mV in a DC check. The replica's switch works at the ramp's end point, near triode, while the
   ramp's switch is saturated over most of the ramp, so the two fixed branches follow vdd
   differently. The ramp's fixed resistor is 18% above the scaled replica's (525 against
   444 Ohm), which brings the LSB within 0.006% per mV, and the replica detector's PMOS is about
   two thirds of a fin weaker than the detector's (7 fins beside a stack of three single fins),
   which brings the temperature coefficient within 0.003% per C at all three corners (bench dtc,
   search LSB over codes 256 to 768, merge of commits 7460539 and 9e14d10).

Converter start state and noise operating point
   The whole converter's operating point does not converge (its flip-flops leave nodes that only
   off devices touch), and a 1 Gohm shunt on every node pulled the 2 MOhm gate filter 1% low, so
   the ramp source's start state comes from an operating point of the source alone
   (dtc_reference_op.sp) and is written as .ic into every transient deck that holds the
   converter. The noise deck's operating point stopped at ff with 125 C until it was given the
   same levels as a .nodeset.

Converter LSB sensitivities at a 5 ps step
   At the bench's 5 ps step the LSB's supply sensitivity at ff_cold read -0.010% per mV, and
   -0.0048 and -0.0046% per mV at 2.5 and 1.25 ps, because a step of 5 ps moves the ff_cold delays
   by a few tenths of a picosecond from one supply to the next. Sensitivities are taken at a
   step of 2.5 ps or less.

Second converter edge in the LSB search
   At M = 5 the logic bench's search slipped and then looped through relocks: a sel = 0 edge
   shorter than one half-rate period let sel = 1 load before flip-flop B had passed the same
   divn pulse, so B fired a second edge. Each pair now starts with the long sel = 0 edge, and a
   slip during the search fails the calibration without an automatic relock. A start of the
   search at S = 768 for M up to 6 was tried and removed, because the successive approximation
   can only add to its start and returned exactly that value at M = 5 with the measured LSB
   (+4.2% in the model bench at tt). The converter cell holds its fire latch while A or B is
   high, so the second edge cannot occur there.

Logic area of the fractional mode
   The first flow run of the fractional logic gave 8703 cells, 976 um2 and 915 CPU s. Narrowing
   the residue into the code multiplier to 16 bits, sharing one 0.5% comparator and keeping four
   fractional bits of the trim brought it to 7142 cells and 811 um2. The 16 by 18 multiplier is
   still about 1700 of the 4500 generic cells added. A lower utilisation (30%) did not shorten
   the flow (849 CPU s against 845 s), because detailed routing takes its time per area.

Release lag from the converter's retiming flip-flop
   With flip-flop A in the fb path, divn's first edge after release reached the PFD one
   half-rate period later than before, about 1 ns at N = 10. In the model bench at ff_cold the
   pump then drove vctrl to 0.495 V, above the window, and the model's ring left its measured
   band. The logic now presents m = M - 1 while preset is high and M from the falling clk_ref
   edge after release, which restores the first edge's timing; the flow constrains that
   falling-edge path to 1.2 ns.

Fractional gain calibrated on other codes than it used
   The search measures the converter's span about code 512, while fractional mode first used
   codes 32 to 32 + K, where the converter's slope differs by about 1.2% because of its bow.
   The model bench at tt gave -18.8 dBc and the whole-loop run a ripple of 5 ps on carry
   cycles. Fractional mode now uses codes 512 - K/2 to 512 + K/2, and the spur at tt fell to
   -48.1 dBc.

Whole-loop fractional run started off its own preset
   lock_frac first held code 32 in the open-loop run and applied the logic's first staged codes
   two cycles too early, so the run began with a 300 ps phase step and took over 60 cycles to
   settle. The logic's code for an edge is computed two falling edges before it, so the bench
   now places the logic's cycle 2 on the first reference edge and holds the zero-residue code
   in the open-loop run. The run then settles into the modulator's ripple within 12 cycles.

Time step of the fractional whole-loop run
   The fractional core (690 devices with the converter's register) runs at about 26 CPU s a
   reference cycle at its 2.5 ps cap on this machine. A 3.5 ps cap stopped on a NaN at 17 ns
   and 4.5 ps at once (``ngspice -b`` on the bench's deck, work tree over commit c88b1c5), so the
   run is kept short instead: it stops once two successive ten-cycle means agree within 2 ps.

Retarget released with a stale converter code
   At ss_hot the model bench's M = 7 run stops after a FRAC write that retargets the loop to
   N = 14.02. The converter loads its code only on its own output edge and sees none during
   preset, so the first fb edge after the release uses the code it held before the band search
   (528 there) and comes 1941 ps late. The pump drives vctrl to 0.449 V and the model's ring
   leaves its band. A fix was taken out again in commit 5f359b0 (its parent, 8dc7d7f, holds it) and is not in the product. A
   calibration that interrupts a closed fractional loop raises divn's preset two reference
   cycles late, the fb edge of the second cycle loads 512 - K/2 - a K, and divn's first count
   is cut by the whole number of half-rate periods nearest that edge's lateness,
   480 - K/2 - 2 a K codes, as far as divn's second load still comes 3/4 of a period after the
   falling edge that restores M. With it the model bench met every fractional row at tt,
   ss_hot and ff_cold (ss_hot 1.573 ps, -53.46 dBc, 0.074 ppm, 15.92 us; runs of that branch's
   work tree) and the logic bench passed with new cases on the first two edges after a release.
   Its routed logic misses setup by 0.36 ns at the slow corner on the path from the cut's
   falling-edge register to m, which must reach divn within 0.35 ns of that edge. A first
   version also had a half-cycle path from run through the code multiplier (-0.53 ns), now
   taken from the falling edge. Four tries failed on the way. A cut that ignores the 2 a K term
   is off by a whole K at a = 1/2. Clearing the cut on the falling edge fails for a large cut,
   because divn's second load can come first. Using sel for a negative first code delays the
   edge the wrong way. Cutting the count on a release from reset moved that edge (j + a) K
   early. The next step is to hold the cut on the rising edge and select m with a multiplexer
   after the falling-edge flip-flop. The same analysis puts the present design's own bound on
   that falling-edge path at 0.67 ns against the 1.2 ns that the constraints allowed. A flow that
   bounds it at 0.667 ns (commits ad21dc9 and 43d4e72) measured 556 ps at the slow corner and
   271 ps at the fast corner, but it was taken out again, because it stops when the path is
   missing, so the fault flow_clock_ports_swapped ended without a setup figure in CI.

Settling run at the corners on a behavioural ring
   The whole transistor loop at N = 10 printed 1292 CPU s at ss_hot and more at ff_cold, where
   its 1.5 ps step cap and 60 cycles passed the 20-minute bench limit. Bench lock now runs its
   settling run with the PFD, pump, bias, filter and the detector's input gates on transistors
   (148 devices) around a behavioural ring and divider fitted at the corner: a phase integrator
   driven by the measured gain about the measured lock point, a smooth fb edge with the
   converter's measured rise time, the div2 and converter latency as an ideal line, and the
   ring's measured vctrl load (57.7 fF at tt) and leakage. Bench cycles keeps ten cycles on
   transistors at every corner and bench lock_tt the whole transistor settling run at tt. A
   time-driven fb edge met by a step of 8 ps or more stops ASAP7 on a NaN, because the step
   control cannot see it, so the deck places breakpoints every 6 ps in windows about each
   reference and expected fb edge and lets the step grow to 100 ps between them. Windows that
   ended 120 ps after the edge failed at ss_hot, where the PFD and pump still switch 196 ps
   after a rising reference edge. A lower charge tolerance also let the step see the edges, at
   the cost of a uniform 5 ps step. The run then takes 110 to 138 CPU s a corner, 71 to 86 s of
   them in the block measurement. The ring's vctrl load (50 to 72 fF, 8 to 18% of C2) is not in
   the real-number model's C2, which may explain part of its gain offset.

Lock bench cost with the converter and detector in the core
   The converter's core, the detector and divn's carry raised the integer lock decks from 384
   to 565 devices, and bench lock at ff_cold printed 1794 CPU s on a day when benches/speed.py
   gave 19.4 us a device step (972 s in the CI run of commit ad10d8f at 12.6 us). The integer
   decks now cut the detector down to its two input gates, since nothing reads early in
   integer mode, which leaves 525 devices.

Fault run stopped by a cold start outside the ring's range
   In the CI run of commit 9e2a23c the fault cp_trim_bits_swapped was not caught: at ff_cold its
   model bench stopped in the integer cold start at N = 10, where the swapped trim bits drove the
   model's ring in band 127 out of its measured range, so bandwidth_high gave no figure instead
   of failing. A failed cold start now leaves only the lock-time figures unprinted (their rows
   fail as not measured), as a failed fractional run already did, and the bench goes on. On a
   copy with the fault the model bench at ff_cold then printed bw_max_mhz = 21.07, which fails
   bandwidth_high (15 MHz), and no lock_time_us.

Supply pushing out of the CI run
   The ring bench's pushing needs a band search of its own and took about 170 of the bench's
   370 CPU s a corner, and the model bench's about 60 s of its 480 s, which counted seven times
   in CI with the fault run. No row reads either figure, so both now run under ``make supply``
   (signoff/characterise.toml, benches ring_pushing and supply), outside CI.

Detailed routing time of the logic
   The router spent about 85% of bench flow's time in three iterations, two of which reroute
   every region, because the first pass leaves 1000 to 1300 violations spread over nearly every
   region. They come from pin access inside cells (a full adder's CON pin alone 200 of 904 on
   M1 and M2, most of the rest on the asynchronous-reset flip-flops and AO cells), not from
   congestion: the global route has no overflow, and the count barely moves between 30% and
   55% utilisation. Routing now stops at M5 (M6 and M7 held 61 of 20424 um of wire) and the
   allocator keeps freed memory, which removed about 45 s of system time. In one matched pair
   of runs the bench took 844 against 1104 CPU s, in another 1010 against 1140 s.

Dynamic code register without a preset
   The converter's register first reused divn's true single-phase flip-flop, whose last node f
   floats while its clock is low. Its clock is the converter's own output, which stops under
   preset for microseconds, and nothing set the register at reset. The converter bench's hold
   run, on the old register with a preset pin added and left unused, showed a stored 1 on the
   one-fin bits falling from 0.70 to 0.61 V in 3 us and to 0.014 V in 10 us at tt, with 96 of
   231 output checks wrong. At ff_cold every loaded code held, but the power-up code stayed
   through reset and preset (129 wrong), and at ss_hot the run stopped on a NaN within its first
   10 ns. Each flip-flop now has a keeper on f, driven from its own output. The pull-up is two
   PMOS, one of them clocked by the register's clock. The pull-down reaches f through the
   stage's own NMOS gated by y, which conducts only while y is precharged, so the keeper never
   fights a load. A new pin, preset, pulls f high in sel and nine code bits and low in bit 5,
   so the register holds code 32 with sel 0 (the logic's code at reset and while the modulator
   is stopped) until the next load. Under preset a shared foot opens the keepers' pull-downs
   and one more PMOS opens bit 5's pull-up, so no preset device fights a keeper. The register
   gains 48 devices (173 in all). The settling after load stayed at 0.90 to 0.93 ns over the
   three corners, and the hold run found no output off its level at any of them. The model
   bench's M = 7 run at ss_hot, whose retarget failure was put down to the held code, still
   stopped at the same retarget with code 32 under preset (vctrl 0.4496 V in band 14).

Register start-up in the converter's sweep
   The new register powers up near code 0 in a run from zero initial conditions, where the old
   one came up at 1023. At ff_cold ngspice then stopped on a NaN at the first clock edge at the
   5 ps step, while the converter still carried the start's arbitrary levels, and the sweep and
   settling runs were repeated at 2.5 ps (296 CPU s for the bench). The sweep deck now puts
   breakpoints 2.5 ps apart over the first 0.2 ns of the clock's first edge, and the bench
   then ran at the 5 ps step in 194 CPU s.

Hold run with the clock held still
   The hold run holds the half-rate clock high after two cycles. With the clock low, the
   retiming flip-flops' own f nodes share charge with the stage below and drift (0.50 V at once
   at ff_cold, and their outputs past 0.3 V after 24 us), and ngspice stopped. The run places
   breakpoints 4 ps apart about each edge, because ASAP7 stops on a NaN where a long step meets
   a switching edge, and between them lets the step grow to 50 ns. PWL times are written with
   twelve digits, because six merged the breakpoints near 10 us. The run takes 19 to 21 CPU s a
   corner.
Converter drift, hot range and select skew
   Bench dtc gives a search LSB that moves by -0.085 %/C and -0.228 %/mV at tt, -0.166 %/C and
   -0.217 %/mV at ss_hot and -0.032 %/C and -0.219 %/mV at ff_cold, against the 0.005 %/C and
   0.01 %/mV that the gain budget leaves near an integer fraction, because the ramp's current
   source has its gates on vdd. With fast transistors, the ff_cold supply and passives and 125 C
   the range is 0.898 ns (LSB 0.878 ps), under 1.0 ns, because the bank was sized at ff_cold's
   -40 C. Over 16 seeds, mismatch gives the sel = 1 path a skew of 0.89 to 1.87 ps sigma
   (bench dtc_mc), and the worst seed leaves 0.51 to 1.05% of gain error at M = 10 against
   0.05%. The fixes (a ramp current that holds the LSB over supply and temperature, a bank sized
   for the smallest LSB and a search that cancels the skew) are not in the product yet, and the
   four rows stand in signoff/pending.

Time step of the converter's short runs
   The drift rows look for 0.05% of the LSB, about 0.4 ps over the 512 codes of the search. At
   the sweep's 5 ps cap the drift at tt read 0.0005 %/C off a run at 1 ps, and at 2.5 ps a run at
   half the step moved the drifts at ff_cold by 0.0005 %/C and 0.0011 %/mV, a tenth of the rows.
   The drift runs therefore use 1.25 ps, where half the step moved the three pairs tried (supply
   at tt, temperature and supply at ff_cold) by at most 0.0002 %/C and 0.0002 %/mV, and a run at
   ff_cold with the two codes in the other order gave the same LSB within 0.00001 ps. The skew of the mismatch runs at 2.5 ps is within 0.01 ps of a
   run at 1.25 ps at every corner, while 5 ps read 0.1 ps high at tt. The first conversion after
   start-up read up to 0.07 ps off the next one, so every short run preloads the register with a
   bench pulse on its load, converts once to warm up and only then measures. The preload replaces
   the power-up conversion, whose unknown code needs 4.4 ns of allowance. The same preload in the
   sweep and settling runs moved dnl_lsb, inl_lsb, sel_step_error_ps and power_mw in their fourth
   digit, so those runs keep their power-up conversion and only stop sooner after their last
   output pulse.
   Bench dtc's sel_step_error_ps (0.138 ps at tt) is read at its 5 ps step, where a matched
   converter's skew reads 0.139 ps with its register and 0.152 ps in the mismatch bench's core
   deck, against 0.022 and 0.025 ps at 2.5 ps, so the two benches' skews compare at one step only.
Model bench cost
   One run of the model bench at tt took 321 CPU s, of which 124 s went to the ring's band
   search and lock points, 75 s to the noise budget, 50 s to the converter and detector, 49 s to
   the fractional runs in Icarus and their estimates, 18 s to the pump, divn, PFD, preset path
   and bias and 4 s to the cold starts. The script itself used 5 s of the total. The bench now
   prints these shares in its log. The ring runs already sit at their 1.5 ps step cap (they
   stopped on a NaN at 2 ps), and every level settles for the four to six time constants of the
   latch supply that its lock point and gain need. The fractional runs measure the 4096 cycles
   that the frequency row asks for. Neither was shortened. The divn delay run now stops a period
   after the first fb edge past preset's release (5.8 ns in place of 10.2 ns at N = 20, 8.6
   against 15.2 CPU s at tt), because that edge and the next gave the same delay to 1e-16 s at
   the three corners and at ss and -40 C. At ss and -40 C the PFD deck's first run fails its
   operating point, which ngspice ends with the same line as a NaN, so the bench used to rerun
   it at half the step before it tried noopiter. It now goes to noopiter at half the step at
   once. No figure of the bench moved at tt, ss_hot, ss and -40 C or ff_cold, and in two runs at
   tt made one after the other the bench took 321 against 330 CPU s.

   The fault cp_trim_bits_swapped now fails row bandwidth_cold_high, which is judged at ss and
   -40 C alone, so the fault reruns the model bench once where bandwidth_high reran it at every
   corner (1342 CPU s in the CI run of commit 5f359b0). On a copy with the fault the bench took
   261 CPU s there and printed bw_max_mhz = 24.08, against the row's 13.5 MHz and 12.75 MHz
   without the fault.
Start-up kick on vctrl
   Every core run starts from uic, and at tt that put vctrl 12 mV above its initial value within
   0.2 ns, which the filter took about 16 ns to share into C1. The kick comes from the ring's
   340-fin latch supply device on vctrl. BSIM-CMG gives each device internal nodes, which start at
   0 V under uic and jump on the first time point, and vdl then rises from 0 V over 0.2 ns. The level
   converter's coupling capacitors also started empty and charged for about 16 ns, which moved the
   ring-to-fb delay by 6 ps. So the loop closed on the first fb edge after 16 ns. Starting vdl and
   vgnd at their running levels alone puts the whole 12.7 mV on the first time point, and ngspice
   refuses an .ic on a device's internal node, so the kick cannot be removed at its source.
   Every core run now starts vdl, vgnd, qp, qn, gp and gn at their means over the last four
   half-rate periods of a 16 ns run of the ring and its loads alone (deck model_ring from the same
   start, vctrl held at the estimate), and offsets vctrl's and vc1's initial values by what 0.3 ns
   core runs from that state leave them off, corrected run by run until both are within 20 uV.
   This takes four runs at tt and ss_hot and five at ff_cold, with vctrl offsets of -13.2, -10.1
   and -17.1 mV. Taking the offset from the first time point alone left vctrl 0.45 mV high after
   0.1 ns, because the ring's start still moves it then. In the open-loop runs vctrl now stays
   within 0.04 mV of its initial value from 0.3 ns on and the ring-to-fb delay within 0.2 ps from
   the first fb edge on, so the loop closes on the first fb edge after 1 ns (4.6 ns at N = 20).
   The fractional run closes after its two lead cycles instead (8.9 ns at N = 14.6).

   The Newton step reads the fb frequency over one fb period, and at a 2.5 ps step that reading
   scatters by about 0.2 MHz of ring frequency (0.07 mV) from one period to the next. In an 80 ns
   open-loop run from the new start at tt, eighteen periods in a row read from 5002.32 to
   5002.80 MHz with no drift. The first period after the start read near the top, so lock_tt's
   preset landed 0.063 mV below lock, where it had landed 0.038 mV above it, and its figures
   moved with it (model_gain 1.024 against 1.081, drift 0.65 against 0.58 ps). The same start
   with the loop closed at 16.6 ns read a period 0.11 mV lower and gave the old figures again
   (0.031 mV, 1.058, 0.58 ps), so the move comes from the reading and not from the earlier close.

   Single-bench ``signoff sim`` runs on the schematic, before on commit 6fdc3e1 and after on the
   work tree with these changes and bench cycles' shorter block measurement, printed:

   .. list-table::
      :header-rows: 1

      * - Bench and corner
        - CPU s before
        - CPU s after
      * - cycles, tt
        - 594
        - 309
      * - cycles, ss_hot
        - 285
        - 212
      * - cycles, ff_cold
        - 454
        - 340
      * - lock_tt, tt
        - 790
        - 626
      * - lock_frac, tt
        - 725
        - 677

   lock_frac gains least, because its loop can only close on the second fb edge, whose
   conversion is the first to use the held code.

Timing repair of the clock-swap fault
   With clk_ref's registers timed at 1 GHz, the fault flow_clock_ports_swapped made the flow's
   setup repair work through about a thousand failing endpoints at floorplan, after the tree and
   after global routing. Those three steps took 279 of the fault run's 1035 CPU s, and the block
   still ended 2.5 ns short. Setup repair now works on the worst endpoint alone
   (TNS_END_PERCENT = 0). The good block needs no setup repair after its tree and routes to the
   same slack, power and cell count, and the fault run spent 46 s in those steps and 881 s in
   all (``signoff sim`` runs of bench flow on the work tree and on a patched copy, commits
   6fdc3e1 and 724c4d9).

Phase steps with lock asserted
   Figure phase_locked_ps of the model bench, the largest phase error at the PFD while lock is
   asserted, read 1165 ps at tt with the logic that drops the converter's code from the search's
   pair about 512 to the pedestal 32 (single model bench run of the work tree of commit
   167eb43). In the cold start at N = 10.004, lock was asserted as the search ended, and the
   pedestal moved fb by -1165 ps. The fractional codes 512 - K/2 + r K then moved it back by
   +519 ps. At N = 18.000002 the steps were -988 and +674 ps. Writes in lock of 0.18 to 0.23%
   (a = 0.3 after 1/3 + 2^-14, and 0.001 after 0.01) kept lock and stepped the phase by 21 to
   93 ps. Every other case stayed within 5 ps. At ss_hot both new cold starts stopped when the
   step drove vctrl to about 0.21 V and the model's ring left its measured band, so the bench
   printed no fractional figures there. At ss and -40 C every run finished and the figure read
   1502 ps (single model bench run at ss_hot, both settings, of the same work tree).
   The integer cold start used to stop at the first reference edge with lock asserted, because
   its phase had settled before the lock flag at every N, so it gave the figure one fb edge. It
   now runs until lock has held for 256 fb edges, which adds about 3 CPU s at tt.
