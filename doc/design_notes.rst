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
   of 5e9 A into 1 F, and ngspice stopped when it drove transistor loads. The integrator now takes
   the frequency times 1 nA into 1 nF, and the outputs drive through 200 Ohm, like an inverter.

Lock run over its CPU budget
   At a 2 ps largest step, ``benches/lock.py --model ring_vco,out_buffer`` at tt (every other block on
   transistors, the behavioural ring and buffer) took 1006 CPU seconds for 250 ns,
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
