# Sampling-clock PLL

This is a charge-pump PLL that clocks a 6-bit time-interleaved ADC in a multi-gigabit wireline
receiver. It multiplies a 250 MHz reference by N = 10 to 20 in steps of 2 in its integer mode, and by
any 2 (M + a) from 10 to 20 in its fractional-N mode (a = FRAC / 2^20, 477 Hz steps), so it delivers
2.5 to 5.0 GHz from a 0.7 V supply on the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt). It is a
pre-layout design on predictive device models: every figure below comes from schematic simulation
or from a model, never from silicon or an extracted layout.

The divider's first stage is a series-gated master-slave CML divide-by-2 with resistor loads and no
tail source, clocked straight from the ring oscillator, so that the stack fits the low supply. In the
fb path divn divides by m + carry, and a digital-to-time converter (dtc) delays its edge by the
modulator's residue, so that the PFD sees a clean edge in fractional mode. A bang-bang detector
(bbpd) beside the PFD serves the converter's calibration. In integer mode the converter stays at
code 32.

```
 ref 250 MHz --+--> pfd --> cp --> loop_filter --> vctrl --> ring_vco --+--> out_buffer --> clk_adc (20 fF)
               |     ^       ^  (vc1 preset node)  bias (nbias, vset)   | outp/outn
               +--> bbpd --> early                                      v
                     ^                                               div2_cml --> cml2cmos --+--> cal_counter --> count[11:0]
                     |                                                                      |
                     +------ fb <-- dtc <-- divn (/ m + carry) <----------------------------+
                                    ^        ^
 pll_ctrl (logic on clk_ref): band[6:0], trim[4:0], preset, vsel[1:0], en, pfd_en, cnt_en, cnt_clear,
   m[3:0] and carry to divn, dcode[9:0] and dsel to dtc, btrim[3:0] to bbpd; reads count[11:0], early and fb
```

## Results

The fractional-N mode adds a digital-to-time converter and a bang-bang detector to the
fb path, a carry and ratio 4 to divn, and pll_frac with its foreground calibration to the logic.
Its figures are in the datasheet's section Fractional-N mode. In the CI run of commit 5f359b0 the
model gives 1.32 ps of fractional jitter at tt (1.34 ps at ff_cold), -48.1 dBc of spur (-41.0 dBc
at ff_cold), 0.06 ppm and 13.8 us to a calibrated LSB, and the whole transistor loop at N = 14.6
settles to 1.60 ps rms about its mean within 71.7 ppm of its target. At ss_hot the model prints no
fractional figures: signoff/pending gives the cause, and a fix that met the four rows there but
missed setup in the flow (commits 5862525 and 8dc7d7f, taken out again in commit 5f359b0).

The converter then gained a static code register with a preset code and a ramp current servoed on
a replica of its detector's threshold, so that its LSB holds over temperature and supply. The CI
run of commit 54426a1 (``bash .ci/run`` on a clean clone beside a copy of the shared documents,
with an empty HOME) exited 0 after 41 minutes of wall time on 8 cores: 627 unit tests passed, 55
of 60 rows were met, 5 of 5 faults were caught, the last line read SIGNOFF OPEN, and the benches
and faults printed 190 CPU minutes within the 200-minute budget (CI schedule below). The five open
rows are on the open list: the four fractional rows at ss_hot, and the converter's gain error
under mismatch (dtc_mismatch_gain), which the foreground search leaves because its result carries
the skew between the converter's two retiming flip-flops. The commits after 54426a1 add the model bench's cold starts near an
integer and its row locked_phase (unmet, on the open list), and change the documents; the CI run
of commit a1a40f0 that holds them met 55 of 61 rows but failed on a flow change that was then
taken out again, and no CI run of the final commit was made. Since commit 5d41f18
bench lock runs its settling run at N = 10 with a behavioural ring and divider fitted at each
corner around the transistor PFD, pump, bias and filter; bench lock_tt keeps the whole transistor
loop at tt and bench cycles ten transistor cycles at every corner.

The table below is from the CI run of commit 5f359b0, which ended SIGNOFF OPEN with the four
fractional rows at ss_hot open and printed 236 CPU minutes, except the supply-noise
line, which comes from the CI run of commit ad10d8f, the integer release. That run exited 0: 477
unit tests passed, all 42 rows of the sign-off were met, stretch rows included, 4 of 4 faults were
caught and the last line read SIGNOFF PASS, in 47 minutes of wall time on 8 cores that a release
run shared. doc/datasheet.rst
has the figures of every bench at every corner and every row with its margin, and
doc/wire_double.rst the same sign-off with every wire load doubled (run of commit c1df1f7, with
the first ring and the lock benches as they stood then, not run again since).

| Figure | Result | Limit | Run | Source |
|---|---|---|---|---|
| Lock from a 50 ps phase error, N = 20, tt: peak-to-peak phase error over the last ten cycles | 0.58 ps | at most 2 ps | lock_tt | schematic, every block on transistors |
| The same at N = 10, worst corner | 0.76 ps (ss_hot) | at most 2 ps | lock, every corner | schematic PFD, pump, bias and filter around a behavioural ring and divider fitted at the corner |
| Reference cycles run until settled with five cycles to spare | 40 to 75 | at most 150 (the cap) | lock_tt, lock | schematic; lock with the behavioural ring |
| Ring cycles counted wrong, transistor lock run and ten-cycle runs | 0 | 0 | lock_tt, cycles | schematic |
| Model against the settling runs on the phase step, worst | 8.1% (lock_tt, tt) | at most 20% | lock_tt, lock | model and schematic |
| Loop-gain factor that fits the model to the settling runs | 1.003 (ff_cold) to 1.081 (lock_tt, tt) | 0.9 to 1.1 (own row) | lock_tt, lock | model and schematic |
| Pump charge of the right sign, ten cycles at N = 20 | 1 at every corner | 1 | cycles | schematic |
| Power at 5.0 GHz in lock, tt | 3.03 mW (ring 2.50 mW), and 1.30 mW for the routed logic | at most 20 mW | cycles, ring, flow | schematic; routed logic at the fast corner |
| Bandwidth over N and one-count trim errors | 9.62 to 11.34 MHz | 8 to 15 MHz | model, every corner | model from block benches |
| The same at ss and -40 C | 12.45 to 12.75 MHz | 8 to 13.5 MHz (own rows) | model at that crossing | model from block benches |
| Least phase margin | 61.8 deg (ff_cold) | at least 55 deg | model | model |
| Cold-start lock, worst over N: lock flag, and phase within 5 ps | 4.58 us and 3.28 us (ss_hot) | at most 10 us | model | model with the logic |
| Integrated jitter, 10 kHz to 125 MHz, worst over N | 1.56 ps (ss_hot, N = 10), 1.26 ps at tt; the ring's share 1.37 ps | at most 4 ps (stretch 3 ps) | model | model, an estimate from simulated sensitivities and device noise |
| Jitter that 1 mV rms of supply noise, white to 125 MHz, adds | 6.4 ps at tt, 9.8 ps at ss_hot | (own figure) | model, CI run of commit ad10d8f (now make supply, not rerun) | model with the pushing from the schematic |
| Output buffer's timing noise on every edge, beside the integrated figure | 0.25 ps at tt, 0.31 ps at ss_hot | | model | estimate of thermal noise alone |
| Logic bench failures and unknown outputs after reset | 0 and 0 | 0 | logic | RTL in Icarus |
| Least overlap of adjacent bands | 51.4% (ss_hot) | at least 10% | ring | schematic |
| Least inset of any N in its best band | 34.6% (ss_hot) | at least 25% | ring | schematic |
| First divide-by-2 toggle range, worst of twelve runs | 0.5 GHz (search floor) to 45.7 GHz | 2.0 to 5.5 GHz | div2 | schematic, ring-shaped clock |
| Divide-by-2 duty cycle under mismatch, 20 seeds | 49.91 to 50.06% | 48 to 52% | div2_mc | schematic |
| divn right at every ratio up to | 9.92 GHz (ss_hot) | at least 2.5 GHz | divn | schematic |
| Reference spur, worst code | -68.9 dBc (ff_cold) | at most -35 dBc | pfd_cp | schematic, with the ring's measured gain |
| Reference spur in the closed loop, from vctrl over the last ten cycles | -65.6 dBc (lock_tt, tt) | at most -35 dBc (own row) | lock_tt, lock | schematic; lock without the ring's kicks |
| vctrl movement after preset is released | 0.44 mV (ss at -40 C) | at most 1 mV | pfd_cp | schematic |
| Static phase error, untrimmed | 4.1 ps (ss_hot) | at most 10 ps (stretch) | pfd_cp | schematic |
| Control logic through the stock OpenROAD flow: worst setup and hold slack over the slow and fast corners, route violations | 0.122 ns, 0.0128 ns, 0 | at least 0, at least 0, 0 | flow | routed logic |

## Running it

You need ngspice 45 with its OSDI support, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13
(`iverilog -g2012`), Verilator 5, Yosys with read_slang built in, Python 3 with NumPy, pytest and matplotlib
(`python3 -m pip install -r requirements.txt`), GNU make, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in signoff/pending.

Run the whole transistor loop at the typical corner and show its result:

    make lock

Run the tests that CI runs (the unit tests, the simulator's speed, then the whole sign-off, then the
open list):

    make check

While you work on one block, run its bench at one corner, for example:

    make bench BENCH=div2 CORNER=ss_hot

Each bench's circuit is a plain ngspice deck in benches/decks/, which holds the typical run's
values. The bench scripts set a deck's values for their corner and sweep, run it and read its
results. To run one deck by hand at the typical corner, in build/deck/NAME:

    make deck DECK=ring_probe

Run the control logic through the kit's stock OpenROAD flow, and draw its routed layout from that
run into doc/img/layout.png (doc/flow.rst):

    make flow
    make layout RUN=build/flow

## Release

The integer release is cut from ``signoff run signoff/pll.toml --release``, whose bars leave
nothing open. It ran on a clean clone of commit ad10d8f beside a copy of the shared documents and
ended with SIGNOFF PASS (exit 0, 47 minutes of wall time on 8 cores that the CI run shared). Every
row with its limit, figure and margin from that run is in doc/release_table.rst, which the
datasheet includes. The commits after ad10d8f change only the documents, their plots and
signoff/pending. After the release the fractional-N mode was added, so signoff/pending now also lists the
fractional rows that ss_hot does not measure yet, the converter's gain error under mismatch, its
noise budget and its drift at ss and -40 C, the spread-spectrum mode and the background calibration.

Sweeps that take longer than CI allows are make targets whose results are recorded in doc/:
`make wire-double` (the whole sign-off with every wire load doubled, doc/wire_double.rst),
`make crossings` (doc/crossings.rst), `make presets` (the lock runs with deliberate preset
offsets), `make sensitivity` (the divide-by-2's input sensitivity curve at the three corners,
doc/img/div2_sensitivity.png) and `make supply` (the ring's supply pushing and the jitter of
supply noise at the three corners, taken out of CI because no row reads them). `make margins` redraws the datasheet's margin tables from those
runs. `make plots` redraws the lock transient, the tuning curves and the phase noise from the
folders of a whole sign-off (`make check` or `make signoff` first), and `make layout` the routed
logic from `make flow`.

## CI schedule

The CI run of commit 54426a1 (``bash .ci/run`` on a clean clone beside a copy of the shared
documents, with an empty HOME) exited 0 after 41 minutes of wall time on 8 cores: 627 unit tests
passed, 55 of 60 rows were met, the other five on the open list, 5 of 5 faults were caught, and the
last line read SIGNOFF OPEN. The table is printed by ``python3 doc/schedule.py build/signoff/pll``
from the CPU time that each bench printed in that run, with the benches running in parallel; where
a bench runs at more than one corner, the corners are given as tt / ss_hot / ff_cold when they
were kept from the printout, and only the sum where they were not:

| Bench | Corners | All runs |
|---|---|---|
| bbpd | tt, ss_hot, ff_cold | 247 s |
| cycles | 326 / 238 / 386 s | 950 s |
| div2 | tt, ss_hot, ff_cold, 4 runs each | 593 s |
| div2_mc | tt, ss_hot, ff_cold | 308 s |
| divn | tt, ss_hot, ff_cold | 848 s |
| dtc | 356 / 352 / 350 s | 1058 s |
| dtc_mc | 178 / 184 / 161 s | 523 s |
| flow | tt | 818 s |
| lock | tt, ss_hot, ff_cold | 309 s |
| lock_frac | tt | 880 s |
| lock_tt | tt | 924 s |
| logic | tt | 27 s |
| model | 346 / 698 (2 runs) / 368 s | 1412 s |
| pfd_cp | tt, ss_hot (2 runs), ff_cold | 321 s |
| ring | tt, ss_hot, ff_cold | 622 s |

| Fault | CPU of its bench runs |
|---|---|
| cp_trim_bits_swapped | 320 s |
| div2_feedback_polarity | 201 s |
| flow_clock_ports_swapped | 951 s |
| frac_carry_late | 34 s |
| logic_band_compare | 30 s |

Benches 9839 s, faults 1537 s, in all 11376 s (190 minutes); on 2 cores at least 95 minutes of wall
time. No bench passed 20 minutes at one corner; lock_tt came closest at 924 s. In this run a
302-device inverter ring took 13.3 us a device a time step at a 1 ps step (build/speed.md); the
same benches print very different CPU times from day to day (the CI run of commit 5f359b0 printed
236 minutes).

Against that run of commit 5f359b0 the fault cp_trim_bits_swapped now fails its row in one model
run at ss and -40 C instead of three; bench lock_tt and lock_frac start from initial conditions
that cancel the core's start-up kick on vctrl; bench cycles measures the blocks alone until the
trim is found; and the flow repairs setup on its worst endpoint alone. The largest shares left are
the model bench, the whole transistor loops of lock_tt, lock_frac and cycles, whose time step sits
at its cap (2.5 ps, 1.5 ps at ff_cold) because larger steps stop on a NaN, the converter's benches
and the flow, which runs twice with its fault.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and cells/pll_core.sp, the analog top |
| benches/ | the sign-off benches and their measurement code, with their ngspice decks in benches/decks/ |
| rtl/ | the control logic, pll_ctrl with the fractional modulator and calibration pll_frac, in synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model of each block and of the analog top, and the linear loop model |
| tb/ | the logic's self-checking bench and reset test, and the Icarus tops of the model's phase step and cold start |
| flow/ | the control logic's OpenROAD flow script, its settings and constraints |
| signoff/ | the sign-off configuration, the specification's limits and the open list |
| doc/ | datasheet, design review, design notes, crossings and plots |
| tests/ | unit tests of the measurement code, with cases/ and fixtures/ |
