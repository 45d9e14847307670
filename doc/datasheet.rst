Sampling-clock PLL datasheet
============================

The PLL multiplies a 250 MHz reference by N = 10 to 20 in steps of 2 and delivers 2.5 to 5.0 GHz to
the sampling clock of a 6-bit time-interleaved ADC. It is built on the ASAP7 low-threshold FinFETs at
0.7 V. This is a pre-layout design on predictive device models. Every figure here is from schematic
simulation in ngspice with estimated wire loads (0.15 fF a net) or from a model, as each table says,
and none is from silicon or an extracted layout.

Operation
---------

A tristate PFD drives a binary-weighted charge pump into a passive second-order filter. The filter
voltage vctrl tunes a three-stage pseudo-differential ring oscillator inside one of 128 bands, which
a switched-capacitor bank on each node selects. The ring clocks the ADC through a tapered inverter
chain and clocks the first divide-by-2 directly. That stage is a tailless series-gated CML flip-flop
with resistor loads, so its stack fits the 0.7 V supply. A converter brings its output to CMOS levels
for the programmable divide-by-5 to 10 and for the calibration counter.

Before the loop closes, the logic presets the filter's C1 node (vc1) to vset through the pump, picks
the band and the pump trim from counts of the ring, and then releases the preset. The pump's current
is trimmed so that the loop gain, and with it the bandwidth, holds across N and band.

Analog top ports
----------------

The analog top is the subcircuit ``pll_core`` in cells/pll_core.sp.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, CMOS levels
   * - en
     - in
     - bias enable; low powers the bias amplifier down (the vset ladder stays on). It is raised at
       power-up and stays high
   * - pfd_en
     - in
     - PFD enable; low holds both PFD flip-flops in reset, so the pump's currents run into its dump node
   * - band6 to band0
     - in
     - ring band code, 0 is the fastest
   * - trim4 to trim0
     - in
     - pump current in steps of 3.3 uA, codes 1 to 31, nominal 11
   * - m3 to m0
     - in
     - divn ratio M = 5 to 10, so N = 2M; loaded at terminal count
   * - preset
     - in
     - switches vset onto vc1 and holds divn; its fall is retimed inside divn by one flip-flop
   * - vsel1, vsel0
     - in
     - vset at 0.50, 0.36 or 0.64 vdd for codes 0, 1 and 2
   * - cnt_en, clear
     - in
     - calibration counter gate and clear
   * - count11 to count0
     - out
     - calibration count of half-rate ring cycles
   * - fb
     - out
     - divided clock, also read by the logic's lock monitor
   * - clk_adc
     - out
     - sampling clock into the 20 fF ADC clock load
   * - vdd, vss
     - supply
     - 0.7 V +-5%

Control logic
-------------

The logic, ``pll_ctrl`` in rtl/, runs on the reference clock. It starts the analog core, picks the
band and the pump trim from counts of the ring, closes the loop and watches the lock. Its parts are
the register block (pll_regs), the sequencer (pll_seq), the band search (pll_band), the trim
arithmetic (pll_trim) and the lock monitor (pll_lock).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 250 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sel, we, addr[3:0], wdata[7:0]
     - in
     - register port, synchronous on clk_ref
   * - rdata[7:0]
     - out
     - register read data, valid the cycle after a read (sel high, we low)
   * - en, pfd_en, preset, vsel[1:0], band[6:0], trim[4:0], m[3:0], cnt_en, cnt_clear
     - out
     - to the analog core (cnt_clear drives its clear pin)
   * - count[11:0], fb
     - in
     - from the analog core; count is read only after cnt_en has fallen
   * - lock, lock_lost, cal_failed
     - out
     - status, as in register STATUS

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 auto_relock, 2 manual (BAND and TRIM come from the registers), 3 restart
       (self-clearing, reads 0)
     - 0x00
   * - 1
     - DIV
     - 3:0 M. Only 5 to 10 with bits 7:4 zero is taken, and any other value leaves DIV unchanged. A
       write taken while enabled restarts calibration.
     - 10
   * - 2
     - BAND
     - 6:0 band code for manual mode; reads the code in use
     - 64
   * - 3
     - TRIM
     - 4:0 pump code for manual mode; reads the code in use. Write 1 to 31, because 0 is not refused.
     - 11
   * - 4
     - TRIMK
     - trim constant K
     - 165
   * - 5
     - STATUS
     - 0 lock, 1 loss of lock (sticky, write 1 to clear), 2 calibration failed, 7:4 state
     - 0x00
   * - 6, 7
     - COUNT
     - low byte and bits 11:8 of the last dcount
     - 0

The state field reads 0 idle, 1 power-up, 2 band search, 3 window check, 4 trim, 5 release,
6 acquisition, 7 locked and 8 failed.

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Write DIV and then CTRL with enable set (0x03 also sets auto_relock). The logic then runs these steps
on its own:

1. Power-up raises en and waits 64 reference cycles for the bias and the ring. en stays high from
   then on.
2. The band search is a 7-step binary search at vset = 0.50 vdd. Each step counts half-rate ring
   cycles over 16 reference cycles against the target 16 M. A count below the target moves the
   search to faster bands and a count above it to slower bands. A count of zero fails calibration.
3. The window check counts over 128 reference cycles at vset = 0.36 vdd and at 0.64 vdd, each after
   32 cycles of settling. The band is taken when the target 128 M lies in the middle half of the two
   counts. Otherwise the band moves by one and the check repeats, at most twice.
4. The trim code is round(K M / dcount), where dcount is the difference of the two window counts.
   Calibration fails when no band passes, when the code falls outside 1 to 31 or when the counter
   stays at zero. STATUS then shows calibration failed and no lock is claimed.
5. Release returns vset to mid and waits 32 cycles. On one reference edge it then drops preset and
   raises pfd_en together.
6. The lock monitor compares a free-running Gray-coded count of fb, sampled by two flip-flops on the
   reference clock, with the count of reference cycles since release. Lock is declared when the two
   have stayed within one of each other for 128 cycles. A difference of two or more sets the sticky
   loss-of-lock flag and, with auto_relock, restarts calibration. If no lock comes within 1024 cycles
   of release, loss of lock is flagged in the same way.

M, BAND, TRIM and TRIMK are latched when calibration starts, so a register write in the middle of a
calibration never mixes two settings.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistor and capacitor scale
   * - tt
     - tt
     - 0.70 V
     - 25 C
     - 1.0
   * - ss_hot
     - ss
     - 0.665 V
     - 125 C
     - 1.2
   * - ff_cold
     - ff
     - 0.735 V
     - -40 C
     - 0.8

Performance
-----------

The tables give the figures of the benches at each corner. Each is from schematic simulation unless it
says model. The run that made a figure is named under its table. Rows of the specification that are
not met yet, or not built yet, are listed in signoff/pending and in the last section.

Loop
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
   * - Peak-to-peak phase error over the last ten reference cycles, N = 20, from a 50 ps error
     - 0.75 ps
     - at most 2 ps
   * - Ring cycles counted wrong in those cycles
     - 0
     - 0
   * - Settling to within 1 ps of the final phase error
     - 196 ns
     - before the last ten cycles (240 ns)
   * - Static phase error in lock (fb against ref at the PFD inputs)
     - 0.42 ps
     -
   * - Band and pump code chosen
     - band 18, code 10
     -
   * - CPU time of the run
     - 1133 s
     - 20 minutes

Run: bench lock_tt in the CI run of commit 816d982 (every block on transistors, 2.5 ps largest step).
The model's comparison with this run is not built yet.

.. figure:: img/lock_transient.png

   Phase error per reference cycle and vctrl in that run. The sawtooth on vctrl is each cycle's
   pump charge moving from C2 to C1 through R (4 ns). The plot is made by ``make plots``
   (doc/plots.py) from the run's waveform.

Ring oscillator
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Band 0 at the window top
     - 8.51 GHz
     - 5.61 GHz
     - 12.57 GHz
     -
   * - Band 127 at the window bottom
     - 1.36 GHz
     - 0.82 GHz
     - 2.34 GHz
     -
   * - Least overlap of adjacent bands
     - 75.0%
     - 61.4%
     - 82.2%
     - at least 10%
   * - Least inset of any N in its best band
     - 44.9%
     - 40.7%
     - 40.7%
     - at least 25%
   * - Span over the window, least and greatest band
     - 11.6 to 12.8%
     - 8.7 to 9.7%
     - 14.1 to 15.4%
     - 8 to 16% (budget)
   * - Local gain against the window chord, middle half
     - 3.1%
     - 6.1%
     - 7.9%
     - 8% (budget)
   * - Divider chain checks failed at the ring's extremes
     - 0
     - 0
     - 0
     - 0
   * - Ring power nearest 5.0 GHz
     - 0.49 mW
     -
     -
     - 3.0 mW (budget)

.. figure:: img/tuning_curves.png

   Band frequencies at the ends and middle of the control window at tt, from the band table of the
   same run, made by ``make plots`` (doc/plots.py). The grey lines are the six output frequencies.

Runs: bench ring in the CI run of commit 816d982. At tt the bench finished. At ss_hot it ran past its
time limit and at ff_cold it stopped on a counter level of -10 nV that its check wrongly refused, so
the ss_hot and ff_cold band figures above were computed with benches/measure.py from the band table
(bands.csv) that each of those runs wrote before it stopped. The bench has since been made faster and
its check mended. Run alone after the mend (``signoff sim signoff/pll.toml ring --corner C``), it
finished at ss_hot in 1079 CPU s and at ff_cold in 1008 CPU s, met band_overlap, n_coverage and
chain_follows_ring at both, and gave the chain and local-gain figures in the table. An earlier ff_cold
run that held every band to a 2 ps step gave 8.4% for the local gain. The leakage into vctrl that this run printed (15 nA at tt) averaged the
current over part of a cycle and so included charging current. The bench now averages over whole
cycles, and after the mend it printed 7.3 nA at tt, 2.4 nA at ss_hot and 13 nA at ff_cold, against a 5 nA budget.

Dividers
~~~~~~~~

The first divide-by-2 was run at every corner, each at rscale 0.8 and 1.2 and at -40 and 125 C
(twelve runs). Its worst figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - Highest toggle frequency
     - 45.9 GHz
     - ff_cold, rscale 1.2, 125 C
     - at least 5.5 GHz
   * - Lowest toggle frequency (the search stops at 0.6 GHz)
     - 0.625 GHz
     - every run
     - at most 2.0 GHz
   * - Least differential swing at 2.5, 5.0 and 10 GHz
     - 733 mV
     - ss_hot, rscale 0.8, 125 C
     - 250 mV (budget)
   * - Least latch gain (gm R of the hold pair at balance)
     - 2.15
     - ss_hot, rscale 0.8, 125 C
     - 1.3 (budget)
   * - Power at 5 GHz input
     - 0.148 mW
     - ff_cold
     - 0.7 mW (budget)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Divide-by-2 duty cycle under mismatch, 20 seeds, 2.5 and 5.0 GHz
     - 49.93 to 50.04%
     - 49.90 to 50.05%
     - 49.95 to 50.03%
     - 48 to 52%
   * - Converter output duty under mismatch
     - 49.32 to 50.39%
     - 48.98 to 50.46%
     - 49.52 to 50.33%
     - within 1 point of 50% (budget)
   * - divn, highest input frequency right at every ratio
     - at least 12 GHz
     - 9.92 GHz
     - at least 12 GHz
     - at least 2.5 GHz
   * - divn, ratios wrong at 2.5 GHz
     - 0
     - 0
     - 0
     - 0
   * - Calibration counter errors at 2.5 GHz and 8 GHz
     - 0
     - 0
     - 0
     -

Runs: benches div2, div2_mc and divn in the CI run of commit 816d982. A figure given as "at least" is
the top of the bench's search range.

PFD, pump and bias
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Pump current at code 11
     - 36.5 uA
     - 29.1 uA
     - 48.1 uA
     -
   * - Icp R / vdd at code 11
     - 0.417
     - 0.420
     - 0.419
     - within 6% over corners (budget)
   * - UP against DN, codes 4 to 31 over the window
     - 0.46%
     - 0.95%
     - 0.29%
     - 5% (budget)
   * - PFD reset pulse
     - 38.7 ps
     - 47.0 ps
     - 33.2 ps
     - 30 to 50 ps (budget)
   * - Static phase error, untrimmed, codes 1, 11, 31 over the window
     - 5.9 ps
     - 7.7 ps
     - 6.3 ps
     - at most 10 ps (stretch)
   * - Reference spur, codes 1, 11 and 31, with the ring's measured gain
     - -84.4 dBc
     - -94.5 dBc
     - -76.4 dBc
     - at most -35 dBc
   * - Preset settling of vc1 and vctrl after a vset step
     - 19 cycles
     - 27 cycles
     - 12 cycles
     - 32 cycles (budget)
   * - Leakage into vctrl, pump off
     - 0.24 nA
     - 0.87 nA
     - 0.40 nA
     - 5 nA (budget)
   * - PFD, pump and bias power at code 11
     - 0.25 mW
     - 0.19 mW
     - 0.35 mW
     -

Runs: bench pfd_cp in the CI run of commit 816d982.

Not yet characterised
---------------------

The loop's bandwidth, phase margin, cold-start lock time and jitter come from the model, which is not
built yet. Power in lock at 5.0 GHz comes from the ten-cycle transistor run, which is not built yet.
The whole transistor loop has been locked at tt alone. The sign-off with every wire load doubled has
not been run, so this datasheet does not yet say how each margin moves with the wire load. signoff/pending
lists each of these.
