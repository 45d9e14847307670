Doubled wire loads
==================

Nothing analog in this IP is drawn, so its layout parasitics are not known. Every net of the
schematics carries an estimated wire load (cwire, 0.15 fF in cells/wire_nominal.sp) to ground. To
see how much margin depends on that estimate, the whole sign-off is run a second time with every
wire load doubled to 0.30 fF (cells/wire_double.sp). The result stands in for an extracted layout
until one exists, and it says nothing about coupling between nets or about resistance in the wires.

Runs
----

Both runs are of commit c1df1f7 on a clean clone of the tree, in ngspice on the schematics.

.. list-table::
   :header-rows: 1

   * - Wire loads
     - Command
     - Run
   * - Nominal, 0.15 fF
     - ``bash .ci/run`` (``signoff run signoff/pll.toml``)
     - the CI run of commit c1df1f7
   * - Doubled, 0.30 fF
     - ``signoff run signoff/pll.toml -D wire=double -j 4 --out build/wire_double`` (the command of
       ``make wire-double`` on 4 cores)
     - the wire-double run of commit c1df1f7

Both runs ended SIGNOFF OPEN with 34 of 37 rows met. The three rows left open are the flow's, which
is not built, so every row that is built passes with the wire loads doubled. All three faults were caught in both runs. The doubled run took 78 minutes of wall time on 4 cores. The
margins that shrink most are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - Doubled
     - Limit
   * - preset_offset (lock, ss_hot)
     - 0.093 mV
     - 0.281 mV
     - at most 0.3 mV
   * - release_kick (pfd_cp, ff_cold)
     - 0.69 mV
     - 0.81 mV
     - at most 1 mV
   * - divn_fmax (divn, ss_hot)
     - 9.92 GHz
     - 6.66 GHz
     - at least 2.5 GHz
   * - bandwidth_low (model, ss_hot)
     - 10.37 MHz
     - 9.71 MHz
     - at least 8 MHz
   * - n_coverage (ring, ss_hot)
     - 39.9%
     - 35.6%
     - at least 25%
   * - lock_typical (lock_tt, tt)
     - 0.13 ps
     - 0.74 ps
     - at most 2 ps

The preset offset at ss_hot comes within 0.02 mV of its row. It measures how close the lock bench's
preset, found from the loaded ring's frequency and one Newton step, lands to the vctrl of lock. Its
cause with doubled loads was not looked into, and a further rise in wire load would need it looked
into first. The jitter estimate does not move (3.16 ps at ss_hot both ways), and the stretch row of
3 ps is missed at ss_hot in both runs.

First divide-by-2
-----------------

The first divide-by-2 is the block whose margins depend most on its node capacitance, because its
output nodes are set by the load resistors and the wire load together. With every wire load doubled its
highest toggling input falls from 45.7 GHz (ff_cold, R x1.2, 125 C) to 40.4 GHz, at R x1.2 and 125 C
in all three corners, which is still more than seven times the 5.5 GHz row. The lowest toggling input
stays at the bench's search floor of 0.5 GHz in all twelve runs. Under mismatch its duty cycle is
49.91 to 50.06% at nominal loads and 49.91 to 50.05% with them doubled, against 48 to 52%.

Every row at each corner
------------------------

Each figure below is the one that the sign-off judged, at the place where it was judged. The margin
is the distance from the limit on the passing side, in the row's unit, and a negative margin is a
miss. Stretch rows are printed whether they are met or not. Figures of the model rows (bandwidth,
phase margin, lock time and jitter) come from the loop model with blocks measured on the schematic,
the jitter as an estimate from simulated sensitivities and device noise. The others come from the
schematic.

.. include:: wire_double_table.rst
