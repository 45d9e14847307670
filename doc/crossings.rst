Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together: slow
transistors with a low supply, heat and high resistance (ss_hot), and fast transistors with a high
supply, cold and low resistance (ff_cold). A real part can pair them the other way round. The
crossings below take each block's shortest testbench to those pairings once, outside CI, and CI
itself runs the loop model at crossing 1. The block figures are from schematic simulation in
ngspice, with the estimated wire loads, and those of the loop at crossing 1 are from the model.

The block that needs them most is the first divide-by-2. It is a CML latch with resistor loads and
no tail source, so its current is set by the clock transistors alone and its swing and time
constant by the load resistors. It is worst where resistance and transistor speed move apart: low
resistance with slow transistors leaves the least swing and gain, and high resistance with fast
transistors the slowest output node. Its rows (div2_fmax, div2_fmin) are therefore held at rscale
0.8 and 1.2 and at -40 and 125 C inside every corner.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - rscale, cscale
     - Options of ``signoff sim``
   * - 1, slow and cold
     - ss
     - 0.665 V
     - -40 C
     - 1.2
     - ``--corner ss_hot --at temp=-40``
   * - 2, fast and hot at low supply
     - ff
     - 0.665 V
     - 125 C
     - 0.8
     - ``--corner ff_cold --at temp=125 --at vdd=0.665``
   * - 3, low passives with slow transistors
     - ss
     - 0.665 V
     - 125 C
     - 0.8
     - ``--corner ss_hot --at rscale=0.8 --at cscale=0.8``
   * - 4, high passives with fast transistors
     - ff
     - 0.735 V
     - -40 C
     - 1.2
     - ``--corner ff_cold --at rscale=1.2 --at cscale=1.2``

Each column of the tables below was made by one command of this form, with the bench and the
options of its crossing::

    signoff sim signoff/pll.toml BENCH --corner ... --at ... --out FOLDER

``make crossings`` runs every bench at its crossings in turn, into build/crossings. The figures
below are from runs of ``signoff sim`` on the work tree over commit 794482c, with the ring at five
times its first size (every device and capacitor), the 11-fin Ndndump of the pump and K = 152. The
pfd_cp runs added ``-j 1`` and the div2 runs no ``-j`` at all, an option that only sets how many
simulations run at once. Other simulations shared the machine during these runs, which raises the
CPU times. A run prints "Not a sign-off", because a crossing is not one of the sign-off corners.
The limits are the specification's, except those marked as budgets and those of this design's own
rows (release_kick, release_kick_cold, divn_release, and the three rows of the loop at crossing 1).

An ``--at`` on a parameter that a row already sweeps replaces that row's list, and the row's other
list stays. The divide-by-2 therefore makes two runs at each crossing, not four, and its table gives
the worst of the two with the run that set it. Most of these runs add little to CI's own:

- Crossing 1 runs rscale 0.8 and 1.2 at -40 C, which are two of the four runs that CI already makes
  at ss_hot.
- Crossing 2 runs rscale 0.8 and 1.2 at 125 C, as CI does at ff_cold, but at 0.665 V.
- Crossings 3 and 4 run -40 and 125 C at the rscale that CI already pairs with that corner
  (0.8 at ss_hot, 1.2 at ff_cold). Only cscale is new, which moves the ring clock that drives the
  divider and the converter's coupling capacitors.

Results
-------

PFD, pump, bias and filter (bench pfd_cp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - reference_spur, worst code
     - -66.0 dBc, met
     - -70.0 dBc, met
     - -65.3 dBc, met
     - -83.5 dBc, met
     - at most -35 dBc
   * - static_phase_stretch, untrimmed
     - 1.87 ps, met
     - 4.57 ps, met
     - 1.86 ps, met
     - 6.05 ps, met
     - at most 10 ps (stretch)
   * - release_kick
     - 0.442 mV, met
     - 0.442 mV, met
     - 0.557 mV, met
     - 0.248 mV, met
     - at most 1 mV
   * - release_kick_cold
     - 0.442 mV, met
     - 0.442 mV (125 C), met
     - 0.745 mV, met
     - 0.248 mV, met
     - at most 1 mV
   * - CPU time
     - 113 s
     - 45 s
     - 46 and 67 s
     - 66 and 62 s
     - 3 min a corner in CI

Every row is met at every crossing. Crossing 4 gave 11.27 ps of static phase error at code 1 before
the pump's Ndndump was widened from 8 to 11 fins. Each dump switch leaves charge on its source node
as it opens, which the output switch then passes to vctrl, and the PMOS side left about 40 aC a
cycle more than the NMOS side. The wider Ndndump evens the two, and crossing 4 now reads 6.05 ps
(Design notes, Static phase at code 1 with fast transistors and high resistance).

Row release_kick_cold holds temp at -40 C. At crossings 1 and 2 the crossing's own temperature
replaces it, so the row repeats release_kick, at 125 C for crossing 2. At crossings 3 and 4 it adds
a second run at -40 C, the second CPU time. At crossing 4 that run repeats the first, because
ff_cold is already at -40 C. The -40 C run at crossing 3 also gave -55.8 dBc of spur and 2.02 ps of
static phase, which no row reads.

At crossing 1, and in the -40 C run of crossing 3, some decks found their operating points only on
the bench's reruns (see Simulator mends below), which adds to those runs' CPU times.

Divide-by-2 and converter (bench div2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - div2_fmax, worst run
     - 53.3 GHz (rscale 1.2), met
     - 45.0 GHz (rscale 1.2), met
     - 58.8 GHz (125 C), met
     - 45.7 GHz (125 C), met
     - at least 5.5 GHz
   * - div2_fmin, worst run
     - 0.5 GHz, met
     - 0.5 GHz, met
     - 0.5 GHz, met
     - 0.5 GHz, met
     - at most 2.0 GHz
   * - Latch gain, least
     - 2.98 (rscale 0.8)
     - 2.57 (rscale 0.8)
     - 2.15 (125 C)
     - 2.43 (125 C)
     - at least 1.3 (budget)
   * - Differential swing, least
     - 841 mV (rscale 0.8)
     - 859 mV (rscale 0.8)
     - 727 mV (125 C)
     - 1091 mV (125 C)
     - at least 250 mV (budget)
   * - CPU time of each run
     - 44 and 44 s
     - 41 and 41 s
     - 43 and 42 s
     - 47 and 45 s
     - 1.5 min a run in CI

Every run toggled at every clock period of its sweep (sweep_errors 0). The fmin of 0.5 GHz is the
lowest frequency that the bench searches, where the divider still toggles, so the true lower end
lies below it.

Programmable divider and counter (bench divn)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - divn_fmax
     - 11.1 GHz, met
     - 12 GHz or more, met
     - 9.92 GHz, met
     - 12 GHz or more, met
     - at least 2.5 GHz
   * - divn_ratios
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - divn_release
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - cal_counter errors, and its highest clock
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     -
   * - CPU time
     - 168 s
     - 191 s
     - 164 s
     - 154 s
     - 3 min a corner in CI

The searches stop at 12 GHz for divn and 8 GHz for the counter, so "or more" marks a block that
still counted right at the top of its search.

Ring, output buffer and divider chain (bench ring)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - band_overlap
     - 65.7%, met
     - 64.7%, met
     - 58.7%, met
     - 73.4%, met
     - at least 10%
   * - n_coverage
     - 44.0%, met
     - 46.4%, met
     - 41.1%, met
     - 42.9%, met
     - at least 25%
   * - chain_follows_ring
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - Band 127 bottom to band 0 top
     - 0.93 to 7.06 GHz
     - 1.92 to 10.39 GHz
     - 1.18 to 7.16 GHz
     - 1.61 to 11.15 GHz
     -
   * - Relative span of a band over the window
     - 11.6 to 13.3%
     - 8.3 to 9.9%
     - 8.1 to 9.5%
     - 13.2 to 15.6%
     - 8 to 16% (budget)
   * - Local gain against the chord, middle half of the window
     - 28.5%
     - 7.0%
     - 6.8%
     - 4.4%
     - at most 8% (budget)
   * - Leakage into vctrl
     - 0.11 nA
     - 0.39 nA
     - 0.35 nA
     - 0.12 nA
     - at most 5 nA (budget)
   * - Supply pushing at the lock points of N = 10 to 20
     - 2.69 to 5.10 GHz/V
     - 2.96 to 5.67 GHz/V
     - 2.94 to 5.53 GHz/V
     - 0.97 to 1.83 GHz/V
     -
   * - Pushing over the gain on vctrl, at the N of most pushing
     - 1.14
     - 2.29
     - 2.50
     - 0.49
     -
   * - CPU time
     - 352 s
     - 362 s
     - 293 s
     - 382 s
     - 8 min a corner in CI

The divider chain and the calibration counter counted right at the ring's highest frequency at
every crossing, 11.15 GHz at crossing 4 included. Every band span lies within its budget, 15.6% at
crossing 4 the largest.

One budget of the ring is missed. At crossing 1 the tuning curve bends. In bands 0 and 64 the gain
in the middle of the window is 1.28 to 1.29 times the chord and 0.68 to 0.90 times it near the
ends, so the loop gain moves with vctrl by that much. The ring at five times its first size bends
as much as the ring it replaced, so the loop at this crossing is held by rows of the model bench
instead (see Loop model at crossing 1).

The pushing is the ring's frequency change for a change of supply, with vctrl held at the band and
lock point of each N. No row or budget reads it. It follows N, greatest at N = 20 at every
crossing. At 125 C (crossings 2 and 3) it is 2.3 to 2.5 times the gain on vctrl at every N, against
1.1 to 1.2 times at crossing 1 and about half at crossing 4.

Converter (bench dtc)
~~~~~~~~~~~~~~~~~~~~~

The converter's testbench belongs at crossings 1 and 2, where its LSB and range meet the cold and
hot ends of the temperature range with the other process. Its drift runs keep their 20 C and 10 mV
spans inside the specification's range, so at crossing 1 they run at -40 and -20 C and at 0.665 and
0.675 V, and at crossing 2 at 105 and 125 C and at 0.665 and 0.675 V. Note that signoff still names
the corner ff_cold at crossing 2, so the bench adds its hot run there too, at 125 C and the
crossing's 0.665 V, which repeats the crossing's own point. Run them with::

    signoff sim signoff/pll.toml dtc --corner ss_hot --at temp=-40 --out build/crossings/dtc_ss_cold
    signoff sim signoff/pll.toml dtc --corner ff_cold --at temp=125 --at vdd=0.665 --out build/crossings/dtc_ff_hot_low

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - Limit
   * - dtc_range
     - 2.334 ns
     - 1.032 ns
     - at least 1.0 ns
   * - dtc_monotonic
     - 0
     - 0
     - 0
   * - dtc_settle
     - 0.964 ns
     - 0.869 ns
     - at most 2 ns
   * - dtc_hold
     - 0
     - 0
     - 0 (this design's own row)
   * - dtc_lsb_temp
     - +0.0265 %/C, missed
     - -0.0042 %/C
     - -0.005 to 0.005 %/C (this design's own row)
   * - dtc_lsb_supply
     - +0.0264 %/mV, missed
     - -0.0044 %/mV
     - -0.01 to 0.01 %/mV (this design's own row)
   * - dtc_range_hot
     -
     - 1.032 ns
     - at least 1.0 ns (this design's own row)
   * - CPU time
     - 293 s
     - 289 s
     -

These are single-bench runs of the work tree that became commit 8f78198, with the converter's
ramp source on its servo (schematic). At crossing 2 every row is met, with the LSB at 1.009 ps.
At crossing 1 the converter works (LSB 2.282 ps, delay noise 0.217 ps at code 512), but its LSB
drifts five times faster than the drift rows allow at the corners, where it holds within
0.0051 %/C and %/mV. Its cause has not been traced yet. Note that ss and -40 C is where the
servo's gate has the least headroom (0.08 V under vdd). The case is listed in signoff/pending.

Simulator mends below), which adds to those runs' CPU times.

Divide-by-2 and converter (bench div2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - div2_fmax, worst run
     - 53.3 GHz (rscale 1.2), met
     - 45.0 GHz (rscale 1.2), met
     - 58.8 GHz (125 C), met
     - 45.7 GHz (125 C), met
     - at least 5.5 GHz
   * - div2_fmin, worst run
     - 0.5 GHz, met
     - 0.5 GHz, met
     - 0.5 GHz, met
     - 0.5 GHz, met
     - at most 2.0 GHz
   * - Latch gain, least
     - 2.98 (rscale 0.8)
     - 2.57 (rscale 0.8)
     - 2.15 (125 C)
     - 2.43 (125 C)
     - at least 1.3 (budget)
   * - Differential swing, least
     - 841 mV (rscale 0.8)
     - 859 mV (rscale 0.8)
     - 727 mV (125 C)
     - 1091 mV (125 C)
     - at least 250 mV (budget)
   * - CPU time of each run
     - 44 and 44 s
     - 41 and 41 s
     - 43 and 42 s
     - 47 and 45 s
     - 1.5 min a run in CI

Every run toggled at every clock period of its sweep (sweep_errors 0). The fmin of 0.5 GHz is the
lowest frequency that the bench searches, where the divider still toggles, so the true lower end
lies below it.

Programmable divider and counter (bench divn)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - divn_fmax
     - 11.1 GHz, met
     - 12 GHz or more, met
     - 9.92 GHz, met
     - 12 GHz or more, met
     - at least 2.5 GHz
   * - divn_ratios
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - divn_release
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - cal_counter errors, and its highest clock
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     - 0, 8 GHz or more
     -
   * - CPU time
     - 168 s
     - 191 s
     - 164 s
     - 154 s
     - 3 min a corner in CI

The searches stop at 12 GHz for divn and 8 GHz for the counter, so "or more" marks a block that
still counted right at the top of its search.

Ring, output buffer and divider chain (bench ring)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - Limit
   * - band_overlap
     - 65.7%, met
     - 64.7%, met
     - 58.7%, met
     - 73.4%, met
     - at least 10%
   * - n_coverage
     - 44.0%, met
     - 46.4%, met
     - 41.1%, met
     - 42.9%, met
     - at least 25%
   * - chain_follows_ring
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - Band 127 bottom to band 0 top
     - 0.93 to 7.06 GHz
     - 1.92 to 10.39 GHz
     - 1.18 to 7.16 GHz
     - 1.61 to 11.15 GHz
     -
   * - Relative span of a band over the window
     - 11.6 to 13.3%
     - 8.3 to 9.9%
     - 8.1 to 9.5%
     - 13.2 to 15.6%
     - 8 to 16% (budget)
   * - Local gain against the chord, middle half of the window
     - 28.5%
     - 7.0%
     - 6.8%
     - 4.4%
     - at most 8% (budget)
   * - Leakage into vctrl
     - 0.11 nA
     - 0.39 nA
     - 0.35 nA
     - 0.12 nA
     - at most 5 nA (budget)
   * - Supply pushing at the lock points of N = 10 to 20
     - 2.69 to 5.10 GHz/V
     - 2.96 to 5.67 GHz/V
     - 2.94 to 5.53 GHz/V
     - 0.97 to 1.83 GHz/V
     -
   * - Pushing over the gain on vctrl, at the N of most pushing
     - 1.14
     - 2.29
     - 2.50
     - 0.49
     -
   * - CPU time
     - 352 s
     - 362 s
     - 293 s
     - 382 s
     - 8 min a corner in CI

The divider chain and the calibration counter counted right at the ring's highest frequency at
every crossing, 11.15 GHz at crossing 4 included. Every band span lies within its budget, 15.6% at
crossing 4 the largest.

One budget of the ring is missed. At crossing 1 the tuning curve bends. In bands 0 and 64 the gain
in the middle of the window is 1.28 to 1.29 times the chord and 0.68 to 0.90 times it near the
ends, so the loop gain moves with vctrl by that much. The ring at five times its first size bends
as much as the ring it replaced, so the loop at this crossing is held by rows of the model bench
instead (see Loop model at crossing 1).

The pushing is the ring's frequency change for a change of supply, with vctrl held at the band and
lock point of each N. No row or budget reads it. It follows N, greatest at N = 20 at every
crossing. At 125 C (crossings 2 and 3) it is 2.3 to 2.5 times the gain on vctrl at every N, against
1.1 to 1.2 times at crossing 1 and about half at crossing 4.

Converter (bench dtc)
~~~~~~~~~~~~~~~~~~~~~

The converter's testbench belongs at crossings 1 and 2, where its LSB and range meet the cold and
hot ends of the temperature range with the other process. Its drift runs keep their 20 C and 10 mV
spans inside the specification's range, so at crossing 1 they run at -40 and -20 C and at 0.665 and
0.675 V, and at crossing 2 at 105 and 125 C and at 0.665 and 0.675 V. Note that signoff still names
the corner ff_cold at crossing 2, so the bench adds its hot run there too, at 125 C and the
crossing's 0.665 V, which repeats the crossing's own point. Run them with::

    signoff sim signoff/pll.toml dtc --corner ss_hot --at temp=-40 --out build/crossings/dtc_ss_cold
    signoff sim signoff/pll.toml dtc --corner ff_cold --at temp=125 --at vdd=0.665 --out build/crossings/dtc_ff_hot_low

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - Limit
   * - dtc_range
     - not run yet
     - not run yet
     - at least 1.0 ns
   * - dtc_monotonic
     - not run yet
     - not run yet
     - 0
   * - dtc_settle
     - not run yet
     - not run yet
     - at most 2 ns
   * - dtc_lsb_temp
     - not run yet
     - not run yet
     - -0.005 to 0.005 %/C (this design's own row)
   * - dtc_lsb_supply
     - not run yet
     - not run yet
     - -0.01 to 0.01 %/mV (this design's own row)
   * - dtc_range_hot
     -
     - not run yet
     - at least 1.0 ns (this design's own row)
   * - CPU time
     - not run yet
     - not run yet
     -

Simulator mends
---------------

At crossing 1 (ss, -40 C) the pump's operating point could not be found in several decks of bench
pfd_cp. Dynamic and true gmin stepping, source stepping and the transient start all failed, and a
failed run ends with every node at NaN. The circuit does have an operating point there. A lone
operating point at each window point converges, and a transient that ramps the supply from 0 V with
every node at zero settles to the same state. Such decks converge with ``noopiter``, which skips
the plain Newton start and goes straight to gmin stepping. That option broke the code-1 sweep when
it was the default, so the bench runs a deck a second time with ``noopiter`` only when its
operating point fails. A release deck that fails on ``noopiter`` as well runs a third time with the
pump's nodes seeded (``.nodeset``) from the static-phase sweep's operating point at the same code
and vctrl. A deck that fails for any other reason, or fails every try, still fails the bench.

In the runs above, crossing 1 reran six decks with ``noopiter``: the vctrl sweep that seeds code 1,
the three static-phase runs of code 1 at the window top, and the release runs of codes 1 and 11 at
the window top. The release run of code 1 at the window top failed on ``noopiter`` too and
converged seeded. The -40 C run at crossing 3 reran two release decks with ``noopiter``. Crossings
2 and 4 needed no rerun.

Loop model at crossing 1
------------------------

The model bench runs at crossing 1 in CI, as three rows of this design's own: bandwidth_cold_high
(at most 13.5 MHz), bandwidth_cold_low (at least 8 MHz) and phase_margin_cold (at least 55 deg).
The ring's gain bends most at this crossing, and K = 152 is centred on the three corners and this
crossing together so that the greatest bandwidth here keeps a tenth of the 8 to 15 MHz range to
spare (Design notes, Bandwidth at ss and -40 C). The rows read the model, with every block measured
at the crossing.

A first run of ``signoff sim signoff/pll.toml model --corner ss_hot --at temp=-40`` on the work
tree over commit 794482c stopped without figures, because the bench's PFD deck (the PFD and pump at
code 11, vctrl held at the lock point of N = 20) found no operating point with the 11-fin Ndndump.
The bench now reruns a transient deck whose operating point fails once with ``noopiter``, as it
already did for its operating-point decks, and in the CI run of commit ad10d8f the PFD deck
converged on that rerun. That run gave these figures, from the model with every block measured at
the crossing:

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - Crossing 1
     - Limit
   * - Least bandwidth over N and one-count trim errors
     - 12.45 MHz
     - at least 8 MHz
   * - Greatest bandwidth
     - 12.75 MHz
     - at most 13.5 MHz (this design's own row)
   * - Least phase margin
     - 62.7 deg
     - at least 55 deg
   * - Cold-start lock, worst over N
     - 4.57 us
     - at most 10 us
   * - Jitter, 10 kHz to 125 MHz, worst over N (estimate), and the ring's share
     - 1.37 ps and 1.01 ps
     - at most 4 ps
   * - Jitter from 1 mV rms of supply noise (estimate)
     - 8.3 ps
     -
   * - CPU time
     - 285 s
     -

What was not run
----------------

Only each block's shortest testbench was run, and the converter's testbench (dtc) not yet at
either of its crossings. The mismatch run of the divide-by-2 (div2_mc) and the
whole transistor loop (lock_tt, lock, cycles) have not been run at any crossing. The model bench
runs at crossing 1 only and has not been run at crossings 2 to 4. No crossing was run with the
doubled wire loads.
