Sampling-clock PLL datasheet
============================

The PLL multiplies a 250 MHz reference and delivers 2.5 to 5.0 GHz to the sampling clock of a 6-bit
time-interleaved ADC. In integer mode it multiplies by N = 10 to 20 in steps of 2. In fractional-N
mode it multiplies by 2 (M + a), with a = FRAC / 2^20, so every frequency of the range can be set
within 477 Hz. It is built on the ASAP7 low-threshold FinFETs at 0.7 V. This is a pre-layout design
on predictive device models. Every figure here is from schematic simulation in ngspice with
estimated wire loads (0.15 fF a net) or from a model, as each table says, and none is from silicon
or an extracted layout.

Operation
---------

A tristate PFD drives a binary-weighted charge pump into a passive second-order filter. The filter
voltage vctrl tunes a three-stage pseudo-differential ring oscillator inside one of 128 bands, which
a switched-capacitor bank on each node selects. The ring clocks the ADC through a tapered inverter
chain and clocks the first divide-by-2 directly. That stage is a tailless series-gated CML flip-flop
with resistor loads, so its stack fits the 0.7 V supply. A converter brings its output to CMOS levels
for the calibration counter and for divn, which divides by m + carry (4 to 10).

divn's output passes through a digital-to-time converter (dtc) before it reaches the PFD as fb. The
converter retimes the edge on the half-rate clock and delays it by its code. In integer mode the
code stays at 32 and the carry is 0. In fractional mode a first-order
modulator in the logic sends divn the carry, and the converter's code follows the modulator's
residue, so the PFD sees an edge without the modulator's quantization. A bang-bang detector (bbpd)
samples fb on ref, and its output early serves the converter's foreground calibration.

Before the loop closes, the logic presets the filter's C1 node (vc1) to vset through the pump, picks
the band and the pump trim from counts of the ring, and then releases the preset. The pump's current
is trimmed so that the loop gain, and with it the bandwidth, holds across N and band. In
fractional mode the logic then measures the converter's LSB and the detector's trim with the loop
locked, and relocks with the modulator running.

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
     - divn ratio, 5 to 10 (4 to 10 in fractional mode), so N = 2M in integer mode; loaded at
       terminal count
   * - carry
     - in
     - the modulator's carry, which lengthens divn's next period by one half-rate period
   * - dcode9 to dcode0
     - in
     - converter code, taken into its static register on fb's edge for the next edge; 32 in
       integer mode and under preset
   * - dsel
     - in
     - selects the converter's second retiming flip-flop, which gives the same edge one half-rate
       period later (calibration only)
   * - btrim3 to btrim0
     - in
     - detector trim, about 2 ps a step of delay on its ref input
   * - early
     - out
     - the detector's decision, high when fb's edge came before ref's
   * - preset
     - in
     - switches vset onto vc1, holds divn and puts code 32 into the converter; its fall is
       retimed inside divn by one flip-flop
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
     - the converter's output, the divided clock that the PFD and the detector compare with ref;
       also read by the logic's lock monitor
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
     - 152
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

Operating modes
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - Set by
     - Behaviour
   * - Off
     - CTRL.enable low (reset value)
     - en and pfd_en low, preset high, so the bias amplifier is powered down and the PFD is held
       in reset. A calibration in progress is abandoned.
   * - Automatic
     - CTRL.enable high, CTRL.manual low
     - Power-up, band search, window check, trim, release and lock monitoring, as below. This is
       the normal mode.
   * - Manual
     - CTRL.enable and CTRL.manual high
     - BAND and TRIM are taken from the registers. Power-up is followed directly by release, so no
       count of the ring is made and no calibration failure can be flagged.
   * - Automatic relock
     - CTRL.auto_relock high, with either mode
     - A loss of lock, or no lock within 1024 cycles of release, restarts calibration from power-up
       in place of returning to acquisition.
   * - Failed
     - calibration that cannot succeed
     - STATUS shows calibration failed and state 8. The loop stays in preset with the PFD off until
       CTRL.restart, a DIV write or CTRL.enable low.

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
   have stayed within one of each other for 512 cycles, counted from one starting point without
   re-centring, so no lock is claimed while fb is off by more than 0.4%. The starting point is
   release, or the last cycle at which the difference reached two. A difference of two or more sets the sticky
   loss-of-lock flag and, with auto_relock, restarts calibration. If no lock comes within 1024 cycles
   of release, loss of lock is flagged in the same way.

The band and trim are held after calibration, and only vctrl follows temperature. A band chosen at
one end of the temperature range does not reach its frequency at the other (chosen at ss and 125 C,
it fails at -40 C: single schematic runs of the loaded ring with its band held, outside the
benches), so lock is lost. Set CTRL.auto_relock, or restart calibration with CTRL.restart, after a
large temperature change. The temperature change that lock holds through after calibration is not
measured.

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

The release run of commit ad10d8f (``signoff run signoff/pll.toml --release`` on a clean clone)
met every row, caught every fault and ended with SIGNOFF PASS. The figures in this section come from
the CI run of the same commit (``bash .ci/run`` on a clean clone), which met all 42 rows and caught
all four faults, unless a table says otherwise. Each table says whether its figures come from
schematic simulation or from the model. signoff/pending lists what is not met yet, and the last
section repeats it.

Loop on transistors
~~~~~~~~~~~~~~~~~~~

Bench lock_tt runs every block on transistors at tt and N = 20. Bench lock runs the same settling
run at N = 10 at every corner with the PFD, pump, bias, filter and the detector's input gates on
transistors around a behavioural ring and divider fitted at that corner, because the whole
transistor loop there took up to 1300 CPU s at ss_hot and more at ff_cold, over the 20-minute
bench limit. Its ring is a phase integrator driven by the measured local gain about the measured
lock point, its fb edge has the converter's measured rise time, the div2 and converter latency is
an ideal line, and the ring's measured vctrl load (57.7 fF at tt) and leakage stay on vctrl. The
ring's own kicks on vctrl and its count are left out. Bench cycles shows the count and a correction
of the right sign on transistors at every corner. Both lock benches first measure the blocks at
their corner and N with the model bench's own code (benches/blocks.py), in a folder of their own: the band that
calibration accepts with its window, lock point and local gain, the pump at the trim code, and the
PFD's and dividers' delays. The lock point is then measured once more on two levels 2.8 mV either
side, settled longer. They preset the band, the pump code and vctrl (the lock point, corrected by
one Newton step from the open-loop run's fb frequency), hold the bias on from the start, close the
loop with pfd_en from a 50 ps phase error and run in segments of five reference cycles, from 40
cycles on, until the error has settled within 1 ps with five cycles to spare before the last ten.
A run that reaches 150 cycles fails. Bench cycles finds its preset the same way, with the blocks
measured only up to the trim code. Every run of the whole transistor core starts from uic with the
bias and pump at their own operating point, the ring's vdl and vgnd and the divide-by-2 chain's
outputs and level-converter inputs at their means from a 16 ns run of the ring and its loads alone,
and vctrl and vc1 offset by the start-up kick that 0.3 ns core runs measure. Nothing is then left
settling, and the loop closes on the first fb edge after 1 ns (after the logic's two lead cycles in
fractional mode). The transistor decks leave out cal_counter's twelve bit
stages, which hold still while cnt_en is low, and keep its clock gate on the half-rate net as
transistors. The behavioural deck places time-step breakpoints every 6 ps in windows about each
reference and expected fb edge and lets the step grow to 100 ps between them, because ASAP7 stops
on a NaN when a larger step meets a time-driven edge.

The real-number loop is run in Icarus with the blocks as measured, from the transistor run's initial
state: vc1, vctrl, the starting error, and the ring's frequency at the preset as the open-loop run
measured it before the loop closed. Nothing is taken from the closed-loop run. One loop-gain factor
g, which scales the model's pump, is fitted to the transistor trajectory by least squares, together
with the static phase offset c to which the transistor loop settles (taken as a shift of the
detector's zero, so the fitted trajectory is c + (1 - c/e0) times the model's). The agreement figure
is the larger of the largest trajectory difference at g = 1, as a share of the largest error, and
100 abs(g - 1). The offset of the block measurement's lock point from the transistors' is printed on
its own. The loop spur is taken from vctrl's
component at the reference over the last ten cycles through the ring's measured gain, as the pfd_cp
bench takes it from its own ripple. What is left of the settling counts in it, so it overstates the
steady spur.

.. list-table:: Settling runs in the CI run of commit 5f359b0 (bench lock: transistor PFD, pump, bias and filter around the behavioural ring and divider; lock_tt and lock_frac: every block on transistors)
   :header-rows: 1

   * - Figure
     - lock_tt, tt, N = 20
     - lock, tt, N = 10
     - lock, ss_hot, N = 10
     - lock, ff_cold, N = 10
     - Limit
   * - Peak-to-peak phase error over the last ten reference cycles
     - 0.58 ps
     - 0.69 ps
     - 0.76 ps
     - 0.12 ps
     - at most 2 ps
   * - Reference cycles run until settled
     - 40
     - 60
     - 40
     - 75
     - at most 150
   * - Mean error moved from the start, share of the start
     - 104.3%
     - 102.8%
     - 108.7%
     - 97.8%
     - at least 50%
   * - Preset vctrl as the loop closes against the mean vctrl in lock
     - 0.038 mV
     - 0.035 mV
     - 0.037 mV
     - 0.004 mV
     - at most 0.3 mV
   * - Agreement figure and loop-gain factor g of the model
     - 8.1%, 1.081
     - 3.8%, 1.033
     - 6.7%, 1.067
     - 3.3%, 1.003
     - at most 20%, 0.9 to 1.1
   * - Loop spur from vctrl over the last ten cycles (bench lock without the ring's kicks)
     - -65.6 dBc
     - -77.9 dBc
     - -74.8 dBc
     - -122.4 dBc
     - at most -35 dBc (own row)
   * - CPU time (full run)
     - 1086 s
     - 180 s
     - 161 s
     - 176 s
     - 20 minutes (budget)

The table below holds the same runs with every block on transistors, from the CI run of commit
ad10d8f, before the converter and detector joined the core.

.. list-table:: The whole loop on transistors, CI run of commit ad10d8f (schematic, and the model where stated)
   :header-rows: 1

   * - Figure
     - lock_tt, tt, N = 20
     - lock, tt, N = 10
     - lock, ss_hot, N = 10
     - lock, ff_cold, N = 10
     - Limit
   * - Peak-to-peak phase error over the last ten reference cycles
     - 0.42 ps
     - 0.64 ps
     - 0.73 ps
     - 0.65 ps
     - at most 2 ps
   * - Ring cycles counted wrong in those cycles
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Starting phase error
     - +49.8 ps
     - +50.1 ps
     - -49.9 ps
     - +49.9 ps
     -
   * - Reference cycles run until settled
     - 50
     - 50
     - 55
     - 60
     - at most 150
   * - Mean error moved from the start, share of the start
     - 100.4%
     - 100.4%
     - 110.0%
     - 97.6%
     - at least 50%
   * - Mean error over the last ten cycles
     - -0.18 ps
     - -0.21 ps
     - +4.99 ps
     - +1.19 ps
     -
   * - Settling to 1 ps ends before the last ten cycles by
     - 8 cycles
     - 5 cycles
     - 5 cycles
     - 6 cycles
     - at least 5 cycles
   * - Preset vctrl as the loop closes against the mean vctrl in lock
     - 0.001 mV
     - 0.019 mV
     - 0.136 mV
     - 0.014 mV
     - at most 0.3 mV
   * - Initial preset vctrl against the value as the loop closes
     - 0.37 mV
     - 0.37 mV
     - 0.40 mV
     - 0.46 mV
     -
   * - Newton step of the preset from the block lock point
     - -1.16 mV
     - -0.79 mV
     - -0.60 mV
     - -0.47 mV
     -
   * - Model against transistors, largest trajectory difference at g = 1
     - 7.7%
     - 8.0%
     - 8.8%
     - 7.0%
     -
   * - Loop-gain factor g that fits the model to the transistors
     - 1.033
     - 1.037
     - 1.069
     - 1.014
     - 0.9 to 1.1 (own row, model and schematic)
   * - Agreement figure, the larger of the two above (100 abs(g - 1) for g)
     - 7.7%
     - 8.0%
     - 8.8%
     - 7.0%
     - at most 20% (model and schematic)
   * - Static phase offset of the fit, and its rms residual
     - +2.96 ps, 0.33 ps
     - +3.12 ps, 0.24 ps
     - +2.35 ps, 0.53 ps
     - +2.60 ps, 0.30 ps
     -
   * - Block lock point against the transistors' lock point
     - +0.79 mV
     - +0.44 mV
     - +0.33 mV
     - -0.01 mV
     -
   * - Band and pump code
     - 18, 10
     - 62, 10
     - 29, 13
     - 127, 8
     -
   * - Largest time step
     - 2.5 ps
     - 2.5 ps
     - 2.5 ps
     - 1.5 ps
     -
   * - Loop spur from vctrl over the last ten cycles, with the ring's measured gain
     - -69.2 dBc
     - -75.5 dBc
     - -76.8 dBc
     - -81.6 dBc
     - at most -35 dBc (own row)
   * - CPU time (full run)
     - 617 s
     - 568 s
     - 610 s
     - 972 s
     - 20 minutes (budget)

The transistor loop settles to its own static phase error, which the fit takes apart from g. The
block lock point sits above the transistors' mostly because the block decks run at a 1.5 ps step and
the core at 2.5 ps at tt and ss_hot, which moves the ring's simulated frequency by about 0.02%. At
ff_cold both run at 1.5 ps. In those runs the core's start-up moved vctrl by 0.3 to 0.5 mV from its
initial value, which the benches now cancel. The preset is judged as the loop closes (the initial
value plus the open-loop run's settling), and the offset from the initial value is given in its own
line. The settling residue counts in the loop spur, so it reads higher than a steady spur would.

Deliberate preset offsets
^^^^^^^^^^^^^^^^^^^^^^^^^

``make presets`` runs the lock and ten-cycle benches once at tt with the preset vctrl moved 1 and
3 mV off the value that the bench finds (signoff/presets.toml), outside CI. The figures below are
from those runs of commit c1df1f7's benches, on the schematic, which ran a fixed 75 cycles and
compared the model of that time (its ring line through the settled vctrl, with no gain fit). They
were not run again with the present benches, ring or pump. The model started from each run's own offset vctrl, so
its agreement held, and the sign check held. The offset shows in the settling, the drift and the
loop spur.

.. list-table::
   :header-rows: 1

   * - Figure (lock, tt, N = 20)
     - no offset (CI)
     - +1 mV
     - +3 mV
     - Limit of the row
   * - Peak-to-peak phase error over the last ten cycles
     - 0.13 ps
     - 0.94 ps
     - 1.98 ps
     - at most 2 ps
   * - Settling to 1 ps ends before the last ten cycles by
     - 12 cycles
     - 7 cycles
     - -1 cycle (the bench fails)
     - at least 5 cycles
   * - Model against transistors
     - 7.9%
     - 9.0%
     - 8.8%
     - at most 20%
   * - Loop spur from vctrl over the last ten cycles
     - -79.4 dBc
     - -70.5 dBc
     - -64.3 dBc
     - at most -35 dBc
   * - Ten cycles from lock: pump charge of the right sign (judged cycles)
     - 1 (9)
     - 1 (10)
     - 1 (10)
     - 1

The ten-cycle bench kept the right sign on every judged cycle with -1 and -3 mV offsets as well (8
cycles judged each).

.. list-table:: Ten reference cycles on transistors at N = 20 (bench cycles), CI run of commit ad10d8f
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Ring cycles counted wrong
     - 0
     - 0
     - 0
     - 0
   * - Pump charge of the right sign on every judged cycle (judged cycles), from a 150 ps start
     - 1 (9)
     - 1 (10)
     - 1 (9)
     - 1
   * - Power at 5.0 GHz in lock, cycles started with no phase error (ten until commit 9e2a23c, four since)
     - 2.96 mW
     -
     -
     - at most 20 mW at tt
   * - Largest phase error in those cycles
     - 2.53 ps
     -
     -
     -
   * - Supply power over the sign-check run
     - 2.96 mW
     - 1.96 mW
     - 4.59 mW
     -
   * - CPU time (full run)
     - 389 s
     - 229 s
     - 337 s
     - 4 minutes (budget)

Power is the whole supply of the analog top at 5.0 GHz over four reference cycles started in lock,
the output buffer on its 20 fF load included and the counter's bit stages left out (they draw no
dynamic power while gated). It is taken at tt, where its row is judged, in a run of its own, because
the sign check starts 150 ps out of lock. At every corner the bench also gives the supply power over
its ten-cycle sign-check run, which is close to the in-lock figure at tt. The other corners' power
was not measured in lock.

.. list-table:: Power at tt
   :header-rows: 1

   * - Part
     - Power
     - Source
   * - Analog top at 5.0 GHz in lock, buffer on 20 fF included (bench cycles)
     - 2.96 mW
     - schematic, CI run of commit ad10d8f
   * - Control logic, routed, clk_ref at 250 MHz and fb at its 1 GHz constraint (bench flow)
     - 0.55 mW at the fast corner, 0.33 mW at the slow corner
     - routed logic with its extracted parasitics, OpenSTA's report_power, CI run of commit ad10d8f
   * - Total
     - 3.51 mW
     - against the 20 mW row, which holds the analog top
   * - Plan's budget
     - 5.2 mW, logic 0.3 mW of it
     -

The logic's power uses OpenSTA's default activity, 0.1 transitions a period of the fastest clock at
every input with a duty of one half. fb is a 250 MHz clock in lock, so the 1 GHz constraint overstates
it. The flow has no typical Liberty corner, so the larger of its two corners is given, over the
logic's own 0.3 mW line in the plan.

.. figure:: img/lock_transient.png

   Phase error per reference cycle and vctrl in the lock_tt run of the CI run of commit 5f359b0,
   made by ``make plots`` (doc/plots.py) from that run's waveform.

Loop model
~~~~~~~~~~

Bench model measures the blocks at each corner (the band of each N with its window ends, its lock
point and the local gain there, the pump at the codes in use and at the codes that a one-count error
in dcount gives, and the dividers' and PFD's delays), writes the model's parameter file and runs the
linear loop with the half-period delay and the cold start in Icarus, logic and real-number blocks
together. The lock point and local gain are measured on two levels 2.8 mV either side of the
sweep's estimate, settled 1.8 ns and over eight cycles. The lock benches measure the blocks with the
same code (benches/blocks.py). The trim constant K (152) is centred on the measured loops at the three
corners and at ss and -40 C together, so that the greatest bandwidth at that crossing is at most
13.5 MHz. Its own rows judge the model bench at ss_hot with the temperature at -40 C (last column).
The 1.27 gain stack is then not centred at every corner, and its low end falls just under 8 MHz at
ss_hot and ff_cold.

.. list-table:: Loop model, CI run of commit ad10d8f
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - Limit
   * - Least bandwidth over N and one-count trim errors
     - 9.88 MHz
     - 9.62 MHz
     - 9.82 MHz
     - 12.45 MHz
     - at least 8 MHz
   * - Greatest bandwidth over N and one-count trim errors
     - 10.90 MHz
     - 11.34 MHz
     - 9.98 MHz
     - 12.75 MHz
     - at most 15 MHz (13.5 MHz at ss, -40 C)
   * - Least phase margin
     - 64.6 deg
     - 63.8 deg
     - 61.8 deg
     - 62.7 deg
     - at least 55 deg
   * - Bandwidth at the ends of the 1.27 gain stack about the measured centre
     - 8.00 and 13.71 MHz
     - 7.93 and 13.80 MHz
     - 7.89 and 12.70 MHz
     - 9.53 and 16.53 MHz
     - 8 to 15 MHz (budget)
   * - Cold-start lock, band search and trim included, worst over N: the later of the two below
     - 4.57 us
     - 4.57 us
     - 4.57 us
     - 4.57 us
     - at most 10 us
   * - Lock flag, worst over N
     - 4.57 us
     - 4.57 us
     - 4.57 us
     - 4.57 us
     -
   * - Phase error within 5 ps from then on, worst over N
     - 2.97 us
     - 3.26 us
     - 2.77 us
     - 3.20 us
     -
   * - Integrated jitter from 10 kHz to 125 MHz, worst over N (estimate)
     - 1.26 ps
     - 1.56 ps
     - 1.04 ps
     - 1.37 ps
     - at most 4 ps (stretch 3 ps)

The lock flag needs 512 reference cycles within one count, so it sets the lock time at every corner,
and the phase error has settled within 5 ps about 1.3 us before it.

Noise and jitter
~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter
below is an estimate from simulated sensitivities and device noise, made by the model bench at each
corner and N with the band, vctrl and pump code that the bench measured for lock. No figure here is
the jitter of a noiseless transient.

The ring's impulse sensitivity function comes from one transient of the ring with its direct loads
at the lock band and vctrl. After the ring has settled, 20 charge kicks of 1 fC (2 fC on the 200 fF
nodes) are placed over one cycle, 10 on a1, 8 on outp and one each on vgnd and vdl, and each kick's
phase step is read from the edges of all six ring nodes against the period fitted before the first
kick. a2 is taken as a1, and the b side as the a side half a cycle later. The noise currents come
from .noise at the cycle's bias points, with every ring node, vgnd and vdl held by a source at its
transient value and the current into each node sensed (flicker included, on the sparse solver).
White noise adds as the cycle mean of h^2 S, and each device's flicker as the square of the cycle
mean of h sqrt(S). A device between two held nodes counts at both, which overstates its share.

The pump's noise is the short-circuit current into a held vctrl from .noise, with UP and DN both on
and with the pump idle. The on-state current counts for the share of a cycle that the PFD's reset
pulse holds both switches on. The filter resistor's share is its thermal current through C1. The
idle run matched that current within 0.1% at 1 MHz at tt, ss_hot, ff_cold and ss at -40 C, in runs of
benches/pump_noise.py on its own (``python3 benches/pump_noise.py --code 11 --level 0.5`` under
``signoff sim``). The gates between the ring and the pump (divide-by-2, converter, divn and PFD,
16 in all) and the output buffer's three stages are not simulated for noise. Each gate is taken as
twice kT/C at a 0.5 fF node over the slew of a 20 ps edge, a stated estimate whose node and edge
were not measured in those cells. It counts thermal noise alone, so it is an estimate and not a
bound. The reference's own noise is
outside the IP and is left out.

Each source is shaped by the loop of that corner and N (the ring by 1/(1 + L), vctrl noise by
Kvco/f and 1/(1 + L), the gates by L/(1 + L), the buffer not at all) and integrated from 10 kHz to
125 MHz.

The figures are from the model bench in the CI run of commit ad10d8f. Each is an estimate from
simulated sensitivities and device noise, and the shares are given at the N with the most jitter.

.. list-table::
   :header-rows: 1

   * - Jitter, 10 kHz to 125 MHz (model estimate)
     - tt
     - ss_hot
     - ff_cold
     - Plan's budget
   * - Total, worst over N
     - 1.26 ps (N = 10)
     - 1.56 ps (N = 10)
     - 1.04 ps (N = 10)
     - 2.0 ps (row: at most 4 ps, stretch 3 ps)
   * - Ring
     - 1.03 ps
     - 1.37 ps
     - 0.79 ps
     - 1.5 ps
   * - Filter resistor
     - 0.58 ps
     - 0.59 ps
     - 0.54 ps
     - 1.0 ps
   * - Pump and bias
     - 0.38 ps
     - 0.40 ps
     - 0.36 ps
     - 0.6 ps
   * - Dividers and PFD (stated estimate, thermal noise alone)
     - 0.19 ps
     - 0.22 ps
     - 0.17 ps
     - 0.3 ps
   * - Output buffer, its 10 kHz to 125 MHz share (stated estimate, thermal noise alone)
     - 0.08 ps
     - 0.10 ps
     - 0.07 ps
     - 0.2 ps
   * - Output buffer, timing noise on every edge (stated estimate, thermal noise alone)
     - 0.25 ps
     - 0.31 ps
     - 0.21 ps
     -
   * - CPU time of the model bench, noise budget included (full run)
     - 280 s
     - 266 s
     - 291 s
     - 8 minutes
   * - Supply jitter from 1 mV rms of supply noise (estimate, not in the rows)
     - 6.36 ps
     - 9.83 ps
     - 2.93 ps
     -
   * - Figure of merit, 10 log10((jitter / 1 s)^2 (power / 1 mW))
     - -233.3 dB
     - -233.2 dB
     - -233.1 dB
     -

The output buffer sits after the loop, so its timing noise reaches the ADC's clock whole on every
edge. Only its share from 10 kHz to 125 MHz is in the integrated figure, and the ADC sees the
per-edge figure beside it (0.25 ps at tt). Every share is within its line in the plan, and the total
meets the 3 ps stretch row with 1.44 ps to spare at ss_hot. The figure of merit takes the worst-N
jitter of the model estimate and the supply power of the ten-cycle sign-check run of bench cycles at
the same corner. The estimate moves by up to
3% at a single N with the choice of kick phases, which is its sampling error.

.. figure:: img/phase_noise.png

   Output phase noise by source at tt and N = 20 and at the corner and N with the most jitter, from
   the model bench's noise budget in the CI run of commit 5f359b0, made by ``make plots``
   (doc/plots.py). Model estimate from simulated sensitivities and device noise.

Supply noise
^^^^^^^^^^^^

The ring's supply pushing is measured on the schematic at the band and lock point that calibration
finds for each N. The ring's supply is stepped 10 mV above and below vdd while vctrl is held at the
same voltage, and the band bits follow the ring's supply. For the supply jitter figure a supply
noise of 1 mV rms is assumed, white from 0 to 125 MHz. The pushing turns that noise into frequency
noise, which the loop shapes as it shapes the ring's own noise (1/(1 + L) with the half-period
delay), and it is integrated from 10 kHz to 125 MHz. It is an estimate from the linear loop model
with a pushing measured on the schematic, it is not included in the jitter rows, and for other white
supply noise of the same bandwidth it scales with the rms. The figure is several times the whole
device-noise jitter, so the ring's supply must be regulated and kept far quieter than 1 mV rms.
The pushing has no row, so it runs under ``make supply`` (benches ring_pushing and supply of
signoff/characterise.toml), outside CI. The figures here and in the ring's table come from the CI
run of commit ad10d8f, before that move, and ``make supply`` has not been run on later commits.

Logic
~~~~~

The logic bench runs pll_ctrl inside the real-number loop in Icarus: a cold start at every N from 10
to 20 for a typical, a slow-like and a fast-like parameter set, and named cases for a calibration that
cannot succeed, a slow ring at N = 18 and 20, both phases of the count gate, a target just outside a
band, a divider chain that stops above a set frequency, fb flat from reset and fb stopping in lock,
DIV written between the window counts and in lock and out of range, a ring offset ramped after
lock, and the ring held 0.5% and 1% off frequency either way from release with the loop open, which
must never show lock over 2048 cycles (with a control case on target that must). In the fb-flat and
ramp cases the model's PFD is held in reset, because the model stops a run
whose vctrl leaves the rails and its closed loop follows a 4% offset. The bench also runs
``verilator --lint-only -Wall`` and a Yosys read and synthesis with read_slang, and a reset test in
Icarus with fb still and toggling. In the CI run of commit ad10d8f it found 0 failed checks and 0
unknown outputs after reset, in 22.2 CPU s.

Logic layout
~~~~~~~~~~~~

pll_ctrl is the one part of the IP that is drawn. Bench flow runs it through the kit's stock
OpenROAD flow for ASAP7 (synthesis, floorplan, placement, clock tree, global and detailed routing)
and then times the routed block with its extracted parasitics at the kit's slow and fast Liberty
corners, clk_ref at 250 MHz and fb at 1 GHz, with 5% derates early and late. doc/flow.rst has the
settings, the constraints and their exceptions.

.. list-table:: Routed logic, bench flow in the CI run of commit ad10d8f
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - Worst setup slack
     - 0.395 ns
     - 0.709 ns
     - flow_setup, at least 0 ns
   * - Worst hold slack
     - 0.0182 ns
     - 0.0118 ns
     - flow_hold, at least 0 ns
   * - Detailed route violations
     - 0
     -
     - flow_route, at most 0
   * - Power at 250 MHz, OpenSTA's default activity, and its leakage
     - 328 uW, 2.66 uW
     - 549 uW, 0.14 uW
     -
   * - Standard cells, cell area, utilisation
     - 2214 cells, 273 um², 45% of the core
     -
     -

.. figure:: img/layout.png
   :width: 60%

   The routed control logic, 28.9 um by 28.9 um, drawn by doc/layout.py from the GDS of bench flow
   in the CI run of commit d0c0faf (not redrawn from the run of ad10d8f). Grey
   boxes are the logic cells, M1 is blue, M2 red, M3 green, M4 ochre, M5 purple and M6 cyan.

Ring oscillator
~~~~~~~~~~~~~~~

The ring bench runs every band at the window's two ends with the ring's direct loads, settled four
time constants of the latch supply after each step, the gain in bands 0 and 64, the leakage into
vctrl from operating points, and the ring's extremes driving the real divider chain and counter.
Span is taken against the mean of the two window ends. The figures are from the ring bench in the
CI run of commit ad10d8f.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Band 0 at the window top
     - 8.95 GHz
     - 5.91 GHz
     - 13.22 GHz
     -
   * - Band 127 at the window bottom
     - 1.35 GHz
     - 0.81 GHz
     - 2.33 GHz
     -
   * - Least overlap of adjacent bands
     - 67.7%
     - 51.4%
     - 77.9%
     - at least 10%
   * - Least inset of any N in its best band
     - 45.0%
     - 34.6%
     - 46.1%
     - at least 25%
   * - Span over the window, least and greatest band
     - 10.8 to 12.6%
     - 8.2 to 9.8%
     - 13.2 to 15.6%
     - 8 to 16% (budget)
   * - Local gain against the window chord, middle half
     - 3.6%
     - 6.5%
     - 4.4%
     - 8% (budget)
   * - Latch-supply time constant, window top and bottom
     - 72 and 43 ps
     - 115 and 77 ps
     - 42 and 24 ps
     -
   * - Leakage into vctrl
     - 0.20 nA
     - 0.35 nA
     - 0.12 nA
     - 5 nA (budget)
   * - Divider chain checks failed at the ring's extremes
     - 0
     - 0
     - 0
     - 0
   * - Ring power nearest 5.0 GHz
     - 2.50 mW
     - 1.58 mW
     - 3.92 mW
     - 3.0 mW (budget)
   * - Supply pushing at each N's lock point, least to greatest
     - 1991 to 3836 MHz/V
     - 2954 to 5544 MHz/V
     - 929 to 1805 MHz/V
     -
   * - Pushing over local gain at the worst N
     - 1.19
     - 2.27
     - 0.49
     -

Bands entered on a carry (16, 32, 48, 80, 96, 112) settle longer than four time constants, because
bank plates that float as four or more bits turn off take about a nanosecond, so their spans read up
to 0.8 points high. The overlap and inset margins are not affected.

.. figure:: img/tuning_curves.png

   Band frequencies at the ends of the control window at tt, with the mid-window points of bands 0
   and 64 where the table has them, from the band table of the ring bench in the CI run of commit
   5f359b0 (doc/plots.py), on the schematic. The grey lines are the six
   output frequencies.

Dividers
~~~~~~~~

The divide-by-2 is driven with one cycle of the ring's own outp and outn at the corner, replayed
through the ring output stage's resistance, swept from 2.0 to 5.5 GHz in one transient and judged
period by period, and then searched outward for the range's ends. It was run at every corner, each at
rscale 0.8 and 1.2 and at -40 and 125 C (twelve runs), in the CI run of commit ad10d8f. The bench's
clock source still replays the first ring's 12-fin output stage, five times the present ring's drive
resistance, so its toggle figures are conservative.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Worst
     - Where
     - Limit
   * - Periods wrong in the 2.0 to 5.5 GHz sweep
     - 0
     - every run
     - 0
   * - Highest toggle frequency
     - 45.7 GHz
     - ff_cold, rscale 1.2, 125 C
     - at least 5.5 GHz
   * - Lowest toggle frequency
     - 0.5 GHz, the search floor (it still toggles there)
     - every run
     - at most 2.0 GHz
   * - Least differential swing in the sweep
     - 726 mV
     - ss_hot, rscale 0.8, 125 C
     - 250 mV (budget)
   * - Least latch gain (gm R of the hold pair at balance)
     - 2.15
     - ss_hot, rscale 0.8, 125 C
     - 1.3 (budget)
   * - Power at 5 GHz input
     - 0.146 mW
     - ff_cold, rscale 0.8, -40 C
     - 0.7 mW (budget)

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Divide-by-2 duty cycle under mismatch, 20 seeds, 2.5 and 5.0 GHz
     - 49.93 to 50.04%
     - 49.91 to 50.06%
     - 49.94 to 50.03%
     - 48 to 52%
   * - Converter output duty under mismatch
     - 49.58 to 50.72%
     - 49.09 to 50.97%
     - 49.74 to 50.57%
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
   * - divn, wrong first periods over eight release phases at M = 8
     - 0
     - 0
     - 0
     - 0
   * - Calibration counter errors up to 8 GHz
     - 0
     - 0
     - 0
     -

A figure given as "at least" is the top of the bench's search range. After preset falls, divn gives
its first fb edge M + 1 half-rate edges later, one edge for the retiming flip-flop.

Input sensitivity
^^^^^^^^^^^^^^^^^

Over the ring's tuning range of 2.0 to 5.5 GHz, the ring's swing at outp lies well above the
divide-by-2's input sensitivity curve at every corner. The least margin falls at the 2.0 GHz end,
where the divider needs the most swing. The swing itself moves by less than 1% across the range, so
it is the curve that sets the margin. At ss_hot the divider oscillates by itself at 6.9 GHz (output),
and its least input amplitude falls below 1 mV near 13.5 GHz, well above the ring's range. At tt and
ff_cold it does not self-oscillate. The curve is taken with a sine clock through 180 Ohm a side (the
mean of the ring's output pull-up and pull-down resistance at tt), stepping down from the rail and
bisecting the first failure, so it is the least amplitude above which every amplitude tried divides.
These figures come from the schematic, in a run of ``make sensitivity`` (outside CI) on the work tree
over commit 794482c with the present ring and divider.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_hot
     - ff_cold
   * - Least input amplitude, and where
     - 2.7 mV at 3.85 GHz
     - 0.98 mV at 13.5 GHz (the search floor)
     - 12.2 mV at 3.35 to 3.68 GHz
   * - Highest frequency divided
     - 41.4 GHz
     - 41.4 GHz
     - 60 GHz (the top of the sweep)
   * - Ring swing, single-ended peak, at 2.0 and 5.5 GHz
     - 336 and 335 mV
     - 317 and 316 mV
     - 355 and 353 mV (slowest point 2.33 GHz)
   * - Least margin of the swing over the curve, 2.0 to 5.5 GHz
     - 26.7 dB
     - 16.7 dB (317 mV against 46 mV)
     - 25.1 dB

.. figure:: img/div2_sensitivity.png

   Divide-by-2 input sensitivity and the ring's swing at tt, ss_hot and ff_cold, on the schematic,
   from the run of ``make sensitivity`` on the work tree over commit 794482c (doc/sensitivity.py).

PFD, pump and bias
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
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
     - 0.421
     - 0.419
     - within 6% over corners (budget)
   * - UP against DN, codes 4 to 31 over the window
     - 0.46%
     - 0.94%
     - 0.29%
     - 5% (budget)
   * - PFD reset pulse
     - 38.7 ps
     - 46.6 ps
     - 33.2 ps
     - 30 to 50 ps (budget)
   * - Static phase error, untrimmed, codes 1, 11, 31 over the window
     - 3.0 ps
     - 4.1 ps
     - 3.0 ps
     - at most 10 ps (stretch)
   * - vctrl movement over eight cycles after release, codes 1, 11, 31 at both window ends
     - 0.41 mV
     - 0.40 mV
     - 0.42 mV
     - at most 1 mV
   * - Reference spur, codes 1, 11 and 31, from the release runs with ref and fb aligned
     - -68.9 dBc
     - -73.7 dBc
     - -68.9 dBc
     - at most -35 dBc
   * - Preset settling of vc1 and vctrl after a vset step
     - 17 cycles
     - 24 cycles
     - 11 cycles
     - 32 cycles (budget)
   * - Leakage into vctrl, pump idle, codes 1 to 31
     - 0.24 nA
     - 0.87 nA
     - 0.40 nA
     - 5 nA (budget)
   * - PFD, pump and bias power at code 11
     - 0.25 mW
     - 0.19 mW
     - 0.35 mW
     -

The DAC compresses at high codes: code 31 gives 15% (tt) to 25% (ss_hot) less than 31 times code 1,
so the trim constant is centred on the measured currents near the codes in use, not on the mean
step. The pump's dump switch (Ndndump, 11 fins) evens the charge that the two dump switches leave
on their source nodes, which keeps the static phase error small. The figures are from bench pfd_cp
in the CI run of commit ad10d8f. Pump current at mid window, UP and DN, as it printed them:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - 3.62 / 3.62 uA
     - 3.00 / 2.97 uA
     - 4.78 / 4.77 uA
   * - 5
     - 17.2 / 17.2 uA
     - 13.8 / 13.8 uA
     - 22.6 / 22.6 uA
   * - 8
     - 26.9 / 26.9 uA
     - 21.6 / 21.6 uA
     - 35.5 / 35.5 uA
   * - 11
     - 36.5 / 36.5 uA
     - 29.2 / 29.1 uA
     - 48.2 / 48.1 uA
   * - 16
     - 52.1 / 52.1 uA
     - 41.1 / 41.1 uA
     - 68.8 / 68.8 uA
   * - 22
     - 70.1 / 70.0 uA
     - 54.1 / 54.0 uA
     - 93.0 / 92.9 uA
   * - 31
     - 94.7 / 94.6 uA
     - 69.3 / 69.0 uA
     - 127.7 / 127.6 uA

Crossings
~~~~~~~~~

Each block's shortest bench was also run once at the crossings that the specification's ranges allow
(slow and cold, fast and hot at low supply, passives against transistors). With Ndndump at 11 fins the pump's
untrimmed static phase error at ff, 0.735 V, -40 C and R and C at 1.2 is 6.05 ps (it was 11.27 ps
with 8 fins), within the 10 ps stretch limit. doc/crossings.rst has the
figures and the commands that made them.

Fractional-N mode
-----------------

In fractional mode the output is f = 2 (M + a) fref with a = FRAC / 2^20, so every frequency from
2.5 to 5.0 GHz can be set within 477 Hz. A first-order modulator in the logic, an accumulator of
FRAC with one LSB of dither, sends divn a static m = M and a one-bit carry, and divn divides by
m + carry. Each divided edge then arrives early by the accumulator's residue r times one modulus
step, which is one half-rate period (1 / ((M + a) fref), 400 to 800 ps). The digital-to-time
converter (dtc) in the fb path delays fb by a pedestal plus r times the step, so the PFD sees only
the converter's own errors. The bang-bang detector (bbpd) samples the converter's output on ref
and serves the foreground calibration. The spread-spectrum profile, the background calibration
of the LSB and the converter's nonlinearity table come later and are not built.

.. list-table:: Blocks of the fb path
   :header-rows: 1

   * - Block
     - Ports
     - Design
   * - divn
     - clk m[3:0] carry preset fb
     - Divides by m + carry, 4 to 10. The carry is taken into a seventh flip-flop at every load, so
       a carry that changes at any time gives m or m + 1 and never another period.
   * - dtc
     - in clk sel code[9:0] load preset out
     - Two matched retiming flip-flops on the half-rate clock (A samples fb, B samples A), a
       selection by sel, a start latch, a current-starved ramp into a 10-bit binary capacitor
       bank (8.86 fF a unit) and a skewed threshold detector, with a self-timed output pulse.
       The ramp's current comes from a servo that holds a replica of the detector at its own
       threshold across a 30.7 kOhm resistor, so the ramp's swing and its current move
       together over supply and temperature and the LSB follows the resistor times the unit
       capacitor. Its output reaches the ramp's stack through a 2 MOhm and 100 pF filter
       (800 Hz), so the replica's noise stays below the 10 kHz edge of the jitter band.
       The 11-bit register for code and sel loads on load, which pll_core ties to out, and is
       static, so it keeps its code while load stops. While preset is high it holds code 32
       with sel 0, and it keeps that code after preset falls until the next load. sel = 1
       gives the same edge one half-rate period later and serves only the calibration.
   * - bbpd
     - ref fb_dtc trim[3:0] early
     - A true single-phase flip-flop of divn's kind with a regenerating latch, sampling fb_dtc on
       ref delayed by a 4-bit trim of about 2 ps a step. early is 1 when fb_dtc was already high.

pll_core has the inputs carry, dcode[9:0], dsel and btrim[3:0] and the output early for the
fractional mode, and pll_ctrl the outputs carry, dtc_code[9:0], dtc_sel and bbpd_trim[3:0] and
the input early. The
converter's preset is pll_core's preset, which reset holds high.

.. list-table:: Registers of the fractional mode
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 8, 9, 10
     - FRAC
     - FRAC[7:0], FRAC[15:8] and FRAC[19:16] of the 20-bit fraction
     - 0
   * - 11
     - MODE
     - 0 fractional, 1 dither; 2 spread and 3 background calibration frozen are kept for the
       spread-spectrum mode and have no function yet
     - 0
   * - 12
     - SPREAD
     - kept for the spread-spectrum mode, reads 0
     - 0
   * - 13, 14
     - DTCLSB
     - Q, the converter's codes a reference period, unsigned with four fractional bits (low byte
       at 13). Reads the value in use. Writing 13 and then 14 overrides it and skips the
       foreground search. Reset and CTRL.restart clear it.
     - 0

DIV, FRAC and MODE are shadowed and taken together when DIV, FRAC's top byte (10) or MODE is
written, so write FRAC from its low byte up. A change of M + a by more than 0.5% drops lock and
calibrates again, with the band search counting to 16 (M + a). A smaller change keeps band, trim
and lock, and only K is divided again. With M = 10 the fraction is ignored.

Timing
~~~~~~

The logic computes the next carry and code on the falling edge of clk_ref. The code goes straight
to the converter's register, which loads it on the fb edge that has just passed, so it has about
3 ns to settle before the next edge enters. Because the converter's flip-flop A moves divn's load
one half-rate period ahead of the PFD's edge (up to 1.8 ns before ref at N = 10), the carry passes
a rising-edge register, so it changes at least 0.3 ns after one load and 2 ns before the next.
The code and carry computed at one falling edge belong to the fb edge two reference cycles later.
In fractional mode the code is 512 - K/2 + r K, with K = Q / (M + a) codes a step and eight
fractional bits, whose fractional part is noise-shaped by a first-order modulator. In integer mode
the code is 32 and sel and carry are 0.

For the same reason, m reads M - 1 while preset is high and becomes M on the falling clk_ref edge
after release, so divn's first edge after release comes when it did before the converter was in
the path.

No fb edge, and so no load, reaches the register while preset is high, which can last
microseconds. The register therefore keeps its code statically, and preset puts code 32 with
sel 0 in it, the logic's own code at reset and whenever the modulator is stopped. The first fb
edge after any release is then delayed by the integer mode's code, whatever was loaded before
preset. The converter bench holds loaded and preset codes for 10 us each without a load (row
dtc_hold).

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

Set FRAC, then MODE with bit 0 (and bit 1 for dither), then CTRL.enable. The logic then runs:

1. The integer cold start at M: power-up, band search, window check, trim, release and the
   512-cycle lock window, with the converter at code 32.
2. The converter moves to code 512 and the logic waits 128 cycles for the loop to settle.
3. The detector trim: a 4-bit search, 64 cycles a trial, for the code at which early averages
   one half in lock.
4. The LSB search: reference cycles alternate sel = 0 at code 512 + S/2 and sel = 1 at code
   512 - S/2, so the loop sees no phase step between trials. The two edges meet when S codes make
   one half-rate period 1 / (M fref). S is found by successive approximation from zero, ten
   integer and eight fractional bits, each trial judged by early counted on the sel = 0 cycles
   less early on the sel = 1 cycles, so the detector's offset cancels. A trial whose counts tie
   runs once more, and a second tie sets the bit on odd bits and clears it on even ones. 64
   cycles a trial for the integer bits and 128 for the fractional bits.
5. Q = S M is stored in DTCLSB, K = Q / (M + a) is divided out in about 20 cycles, and the band
   search runs again at 16 (M + a) if M + a is more than 0.5% from M. The loop relocks with the
   modulator running.

S beyond 1021 or below 64, Q of 4096 or more, or a slip during the search sets cal_failed, and no
lock is claimed. The logic bench shows this with a converter whose range is short of a step.
STATUS reads state 9 during the search and 10 while K is divided again after a small retarget.

Fractional figures
~~~~~~~~~~~~~~~~~~

The converter's figures in the first rows come from single-bench runs
(``signoff sim signoff/pll.toml dtc --corner C``) of the work tree that became commit 9e14d10,
with the ramp source on its servo and the static register; its DNL, INL and sel figures and every
other figure below come from single-bench runs of the work tree that became commit ea4eb7a,
before the ramp source and the register changed. The CI run of commit 5f359b0 printed the same
model figures to the digits given (frequency error 0.060 and 0.077 ppm), the same lock_frac
figures (1.598 ps, +71.72 ppm, 30 cycles, 1190 CPU s), and no fractional figures at ss_hot. The
model figures are from the real-number loop with the logic in Icarus, with the converter's
transfer and noise and the detector's offset measured on transistors at the corner. Rows marked
specification are the specification's; the others are the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
     - Source
   * - Converter range, delay(1023) - delay(0)
     - 1.624 ns
     - 2.344 ns
     - 1.031 ns
     - at least 1.0 ns (specification)
     - bench dtc, schematic
   * - Converter range at 125 C, ff and 0.735 V
     -
     -
     - 1.028 ns (LSB 1.005 ps)
     - at least 1.0 ns (own row)
     - bench dtc at ff_cold, schematic
   * - Converter LSB, end-point
     - 1.587 ps
     - 2.292 ps
     - 1.008 ps
     -
     - bench dtc, schematic
   * - LSB drift with temperature, 10 C either side
     - -0.0006 %/C
     - -0.0023 %/C
     - +0.0030 %/C
     - at most 0.005 %/C (own row)
     - bench dtc, schematic
   * - LSB drift with supply, 5 mV either side
     - -0.0042 %/mV
     - -0.0026 %/mV
     - -0.0051 %/mV
     - at most 0.01 %/mV (own row)
     - bench dtc, schematic
   * - Bits changed in a code held 10 us without a load, loaded, after reset and under preset
     - 0
     - 0
     - 0
     - 0 (own row)
     - bench dtc, schematic
   * - Non-monotonic steps, DNL, INL (commit ea4eb7a)
     - 0, 0.27, 4.1 LSB
     - 0, 0.15, 1.2 LSB
     - 0, 0.32, 5.1 LSB
     - 0 steps (specification)
     - bench dtc, schematic
   * - Settling after load to a quarter LSB
     - 0.95 ns
     - 0.93 ns
     - 0.90 ns
     - at most 2 ns (specification)
     - bench dtc, schematic
   * - sel = 1 less sel = 0 less one half-rate period (commit ea4eb7a)
     - 0.12 ps
     - 0.06 ps
     - 0.10 ps
     -
     - bench dtc, schematic
   * - Gain error that the search's retiming skew leaves under mismatch, 16 seeds
     - 0.689 %
     - 1.053 %
     - 0.510 %
     - at most 0.05 % (own row, open)
     - bench dtc_mc, schematic, runs of commit bbcb3ef
   * - Converter delay noise at code 512
     - 0.197 ps
     - 0.397 ps
     - 0.107 ps
     - budget 0.2 ps
     - bench dtc, estimate from .noise
   * - Converter power at 250 MHz, mid code
     - 0.27 mW
     - 0.24 mW
     - 0.28 mW
     - budget 0.3 mW
     - bench dtc, schematic
   * - Detector trim step, least to greatest
     - 1.83 to 2.07 ps
     - 2.26 to 2.49 ps
     - 1.66 to 1.77 ps
     - in order (specification)
     - bench bbpd, schematic
   * - Detector offset at trim 8, settling of early
     - -1.0 ps, 0.13 ns
     - -1.9 ps, 0.20 ns
     - -1.4 ps, 0.11 ns
     - settled within 2 ns (specification)
     - bench bbpd, schematic
   * - divn wrong periods with the carry changed about the load, M = 4 and 9
     - 0
     - 0
     - 0
     - 0 (specification)
     - bench divn, schematic
   * - Fractional jitter, worst fraction and N
     - 1.32 ps
     - not measured
     - 1.34 ps
     - at most 4 ps (specification)
     - bench model, estimate
   * - Largest fractional spur, before nonlinearity correction
     - -48.1 dBc
     - not measured
     - -41.0 dBc
     - at most -40 dBc (specification)
     - bench model
   * - Mean frequency error over 4096 cycles
     - 0.06 ppm
     - not measured
     - 0.08 ppm
     - at most 1 ppm (specification)
     - bench model
   * - Cold fractional start to an LSB within 0.15%
     - 13.8 us
     - not measured
     - 14.3 us
     - at most 20 us (specification)
     - bench model
   * - Whole transistor loop at N = 14.6 from 50 ps: rms phase error about its mean over the last
       20 cycles, mean frequency error
     - 1.60 ps, +71.7 ppm
     -
     -
     - 3 ps, 100 ppm (specification)
     - bench lock_frac, schematic

At ss_hot the model bench prints no fractional figures, because its M = 7 run stops when a FRAC
write retargets the loop. The converter loads its code only on its own output edge and sees none
during preset, so the first fb edge after the new band search uses the code held before it and
comes 1941 ps late, and vctrl leaves the model's measured band. signoff/pending lists the four rows
with that cause. With the static register, which holds code 32 under preset, a single model bench
run at ss_hot still stopped at the same retarget (vctrl 0.4496 V in band 14), so the held code was
not the whole cause. A fix that loads the release's first code before preset and cuts divn's first
count met all four rows at ss_hot in the model bench (1.573 ps, -53.46 dBc, 0.074 ppm, 15.92 us)
but missed setup by 0.36 ns in the flow, so it was taken out again in commit 5f359b0 (its parent, 8dc7d7f, holds it)
(doc/design_notes.rst). The whole-loop run at N = 14.6 took 30
reference cycles after the preset and 926 CPU s. The converter's bow of 4 to 5 LSB sets the spur
at ff_cold, 1 dB inside its limit, and is left to the nonlinearity table.

.. figure:: img/fractional.png

   Fractional jitter and spur against the fraction at tt and ff_cold (generated by doc/plots.py
   from the model bench runs of the CI run of commit 5f359b0; ss_hot printed no fractional figures).

Margins
-------

The table below gives every row of the sign-off with its limit, its figure at the place of least
margin and that margin, at nominal wire loads (the CI run of commit c1df1f7) and with every wire load
doubled (the wire-double run of the same commit). doc/wire_double.rst has every corner and the
commands. Those runs hold the ring, pump and lock benches as they stood then (a fixed 75 cycles, and
the model compared without a gain fit), and the wire-double sign-off was not run again with the
present ring and pump. The CI and release runs of commit ad10d8f give the present figures at
nominal wire loads (next section). The jitter, bandwidth, phase margin and lock time rows come from the model, the logic rows
from the RTL, and the others from the schematic. Stretch rows (jitter_stretch and
static_phase_stretch) are printed whether met or not.

.. include:: margins_table.rst

Every row
---------

The table below gives every row of the sign-off with its limit, its figure where the margin is
least, that margin, and where the figure comes from (schematic simulation, the model, the RTL or
the routed logic) and which bench made it, all from the release run of commit ad10d8f. The flow rows are
drawn at tt, the only corner of bench flow, and each is the worse of the kit's slow and fast
Liberty corners. The stretch rows
(jitter_stretch and static_phase_stretch) are printed whether met or not and gate nothing.

.. include:: release_table.rst

Open items
----------

In the release run of commit ad10d8f (``signoff run signoff/pll.toml --release`` on a clean clone,
2789 s wall time) every row was met, the four faults were caught and the last line read SIGNOFF
PASS. The CI run of the same commit met all 42 rows, the stretch rows included, and caught the four
faults.

signoff/pending lists what is still open, each with its reason and best figure. None of them is a
row of the sign-off. They are three budgets of the plan, a bench item, and the fractional-N and
spread-spectrum modes, which come after the integer release and are not built yet:

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Budget or limit
   * - budget_logic_power
     - 0.55 mW at the fast corner, fb at its 1 GHz constraint, default activity
     - 0.3 mW
   * - budget_gain_stack
     - low end of the 1.27 gain stack 7.885 MHz at ff_cold, 7.93 MHz at ss_hot, 8.003 MHz at tt
     - 8 MHz
   * - budget_ring_power
     - 3.92 mW at ff_cold nearest 5.0 GHz (2.50 mW at tt)
     - 3.0 mW
   * - fractional_n
     - not built
     - the specification's later modes
   * - bench_div2_source
     - the divide-by-2 bench's source replays the first ring's output stage, five times the present
       ring's drive resistance, so its toggle figures are conservative
     -
