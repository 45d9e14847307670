Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together: slow
transistors with a low supply, heat and high resistance (ss_hot), and fast transistors with a high
supply, cold and low resistance (ff_cold). A real part can pair them the other way round. The
crossings below take each block's shortest testbench to those pairings once, outside CI. The
figures are from schematic simulation in ngspice, with the estimated wire loads.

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

``make crossings`` runs every bench at every crossing in turn, into build/crossings. Some runs
here added ``-j 1``, which only limits how many simulations run at once. Other simulations
shared the machine during these runs, which raises the CPU times. A run prints "Not a sign-off",
because a crossing is not one of the sign-off corners. The limits are the specification's, and
release_kick and divn_release are this design's own rows.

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
     - -62.3 dBc, met
     - -61.8 dBc, met
     - -61.4 dBc, met
     - -67.3 dBc, met
     - at most -35 dBc
   * - static_phase_stretch, untrimmed
     - 4.35 ps, met
     - 7.12 ps, met
     - 3.90 ps, met
     - 11.27 ps, missed
     - at most 10 ps (stretch)
   * - release_kick
     - 0.651 mV, met
     - 0.697 mV, met
     - 0.810 mV, met
     - 0.432 mV, met
     - at most 1 mV
   * - CPU time
     - 224 s
     - 102 s
     - 110 s
     - 126 s
     - 3 min a corner in CI

The miss at crossing 4 is at trim code 1 in the middle of the control window. The pump switches
leave a net charge error of about 37 aC a cycle in the ff model, against 12 to 17 aC in the ss
model, and the code 1 current falls with vdd over R to 3.3 uA at rscale 1.2. The static phase
error is that charge over that current. The row is a stretch row and gates nothing. It has not been
mended.

Crossings 2 to 4 were run before the bench's operating-point fallback was added (see Simulator
mends below). No operating point failed in them, so the fallback would not have acted. At crossing 1
the bench first stopped because ngspice found no operating point for several of its decks. With
the mend, six decks were run a second time, which adds to that run's 224 s.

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
     - 54.0 GHz (rscale 1.2), met
     - 45.0 GHz (rscale 1.2), met
     - 58.1 GHz (125 C), met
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
     - 840 mV (rscale 0.8)
     - 858 mV (rscale 0.8)
     - 725 mV (125 C)
     - 1090 mV (125 C)
     - at least 250 mV (budget)
   * - CPU time of each run
     - 92 and 99 s
     - 104 and 77 s
     - 91 and 112 s
     - 130 and 111 s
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
     - 357 s
     - 380 s
     - 297 s
     - 365 s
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
     - 72.7%, met
     - 71.4%, met
     - 67.1%, met
     - 79.6%, met
     - at least 10%
   * - n_coverage
     - 39.3%, met
     - 43.6%, met
     - 38.2%, met
     - 46.6%, met
     - at least 25%
   * - chain_follows_ring
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0
   * - Band 127 bottom to band 0 top
     - 0.93 to 6.72 GHz
     - 1.93 to 9.83 GHz
     - 1.19 to 6.73 GHz
     - 1.62 to 10.70 GHz
     -
   * - Relative span of a band over the window
     - 12.3 to 13.6%
     - 8.9 to 10.2%
     - 8.6 to 9.7%
     - 14.2 to 16.3%
     - 8 to 16% (budget)
   * - Local gain against the chord, middle half of the window
     - 28.8%
     - 5.6%
     - 5.8%
     - 8.1%
     - at most 8% (budget)
   * - Leakage into vctrl
     - 0.02 nA
     - 0.07 nA
     - 0.06 nA
     - 0.02 nA
     - at most 5 nA (budget)
   * - CPU time
     - 535 s
     - 451 s
     - 325 s
     - 505 s
     - 8 min a corner in CI

The divider chain and the calibration counter counted right at the ring's highest frequency at
every crossing, 10.7 GHz at crossing 4 included. Two budgets of the ring are missed. At crossing 1
the tuning curve bends: in bands 0 and 64 the gain in the middle of the window is 1.28 times the
chord and 0.67 to 0.90 times it near the ends, so the loop gain moves with vctrl by that much. At
crossing 4 the largest band span is 16.3%, just over 16%, and the local gain is 8.1% from the
chord.

Simulator mends
---------------

At crossing 1 (ss, -40 C) the pump's operating point could not be found: first in the seeded
static-phase runs, then in the vctrl sweep that seeds code 31, then in two of the release runs.
Dynamic and true gmin stepping, source stepping and the transient start all failed, and a failed
release run ends with every node at NaN. The circuit does have an operating point there. A lone
operating point at each window point of code 31 converges. At the window's low end, a transient
that ramps the supply from 0 V with every node at zero settles to the same state (nbias, pbias and
the balance amplifier's output within 0.01 mV, the dump node within 1 mV). Each failed deck
converges with ``noopiter``, which skips the plain Newton start and goes straight to gmin stepping.
That start fails at other points (the sweep that seeds code 1 at this crossing), so it is not the
default. The bench runs a deck a second time with ``noopiter`` only when its operating point fails,
and a deck that fails for any other reason, or fails again, still fails the bench.

Loop model at crossing 1
------------------------

The model bench found no operating point for its pump currents at crossing 1 either. It now reruns
an operating-point deck with ``noopiter`` in the same way, only when the operating point fails. With
that rerun the bench ran to its end (``signoff sim signoff/pll.toml model --corner ss_hot --at
temp=-40``, before the noise budget was added to it). The figures are from the model with every
block measured at the crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing 1
     - Limit
   * - Least bandwidth over N and one-count trim errors
     - 12.85 MHz
     - at least 8 MHz
   * - Greatest bandwidth
     - 14.59 MHz
     - at most 15 MHz
   * - Least phase margin
     - 61.1 deg
     - at least 55 deg
   * - Cold-start lock, worst over N
     - 3.03 us
     - at most 10 us

The greatest bandwidth is 0.41 MHz from its limit at this crossing, while over the three corners
it was at most 11.68 MHz in the CI run of commit 959e353. The cause was not looked into.

What was not run
----------------

Only each block's shortest testbench was run. The mismatch run of the divide-by-2 (div2_mc), the
whole transistor loop (lock_tt, lock, cycles) have not been run at any crossing, and the model
bench only at crossing 1. No crossing was run with the doubled wire loads.
