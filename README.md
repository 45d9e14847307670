# Sampling-clock PLL

This is an integer-N charge-pump PLL that clocks a 6-bit time-interleaved ADC in a multi-gigabit
wireline receiver. It multiplies a 250 MHz reference by N = 10 to 20 in steps of 2, so it delivers 2.5
to 5.0 GHz in 0.5 GHz steps, from a 0.7 V supply on the ASAP7 low-threshold FinFETs (nmos_lvt,
pmos_lvt). It is a pre-layout design on predictive device models: every figure below comes from
schematic simulation or from a model, never from silicon or an extracted layout.

The divider's first stage is a series-gated master-slave CML divide-by-2 with resistor loads and no
tail source, clocked straight from the ring oscillator, so that the stack fits the low supply.

```
 ref 250 MHz -> pfd -> cp -> loop_filter -> vctrl -> ring_vco --> out_buffer -> clk_adc (20 fF)
                ^  ^    ^  ^   (vc1 preset node)       | outp/outn
                |  |    |  +- bias (nbias, vset)       v
                |  |    +- trim[4:0], preset           div2_cml -> cml2cmos -+-> divn (/M) -> fb
                |  |                                                         +-> cal_counter -> count[11:0]
                |  +-------------------------------------------------------------------------+
                +- pfd_en      pll_ctrl (logic on clk_ref): band[6:0], trim[4:0], m[3:0], preset, vsel[1:0],
                               en, pfd_en, cnt_en, cnt_clear; reads count[11:0] and fb
```

## Results

The figures below are from the CI run of commit c1df1f7 (``bash .ci/run`` on a clean clone with an
empty HOME): 296 unit tests passed, the sign-off ended SIGNOFF OPEN with 34 of its 37 rows met and
the three open ones on the open list, and all three faults were caught. doc/datasheet.rst has the
figures of every bench at every corner, and doc/wire_double.rst the same sign-off with every wire
load doubled. A second CI run, of commit 7e96848 (documents and the open list changed since c1df1f7),
also exited 0 and printed every row's figure exactly as the run of c1df1f7 did, with
the whole CI taking 65.5 minutes of wall time on an otherwise idle machine.

| Figure | Result | Limit | Run | Source |
|---|---|---|---|---|
| Lock from a 50 ps phase error, N = 20, tt: peak-to-peak phase error over the last ten cycles | 0.13 ps | at most 2 ps | lock_tt | schematic, every block on transistors |
| The same at N = 10, worst corner | 0.34 ps (ss_hot) | at most 2 ps | lock, every corner | schematic |
| Ring cycles counted wrong, lock runs and ten-cycle runs | 0 | 0 | lock_tt, lock, cycles | schematic |
| Model against transistors on the phase step, worst | 8.6% (ss_hot) | at most 20% | lock_tt, lock | model and schematic |
| Pump charge of the right sign, ten cycles at N = 20 | 1 at every corner | 1 | cycles | schematic |
| Power at 5.0 GHz in lock, tt | 0.94 mW | at most 20 mW | cycles | schematic |
| Bandwidth over N and one-count trim errors | 10.37 to 11.68 MHz | 8 to 15 MHz | model, every corner | model from block benches |
| Least phase margin | 62.3 deg (ff_cold) | at least 55 deg | model | model |
| Cold-start lock, worst over N | 3.03 us | at most 10 us | model | model with the logic |
| Integrated jitter, 10 kHz to 125 MHz, worst over N | 3.16 ps (ss_hot, N = 10); 2.39 ps at tt | at most 4 ps (stretch 3 ps, missed at ss_hot) | model | model, an estimate from simulated sensitivities and device noise |
| Logic bench failures and unknown outputs after reset | 0 and 0 | 0 | logic | RTL in Icarus |
| Least overlap of adjacent bands | 61.9% (ss_hot) | at least 10% | ring | schematic |
| Least inset of any N in its best band | 39.9% (ss_hot) | at least 25% | ring | schematic |
| First divide-by-2 toggle range, worst of twelve runs | 0.5 GHz (search floor) to 45.7 GHz | 2.0 to 5.5 GHz | div2 | schematic, ring-shaped clock |
| Divide-by-2 duty cycle under mismatch, 20 seeds | 49.91 to 50.06% | 48 to 52% | div2_mc | schematic |
| divn right at every ratio up to | 9.92 GHz (ss_hot) | at least 2.5 GHz | divn | schematic |
| Reference spur, worst code | -58.4 dBc (ff_cold) | at most -35 dBc | pfd_cp | schematic, with the ring's measured gain |
| Reference spur in the closed loop, from vctrl over the last ten cycles | -79.4 dBc (lock_tt, tt) | at most -35 dBc (own row) | lock_tt, lock | schematic |
| vctrl movement after preset is released | 0.69 mV (ff_cold) | at most 1 mV | pfd_cp | schematic |
| Static phase error, untrimmed | 7.8 ps (ss_hot) | at most 10 ps (stretch) | pfd_cp | schematic |
| Flow slack and routing | not built yet | | | |

## Running it

You need ngspice 45 with its OSDI support, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13
(`iverilog -g2012`), Verilator 5, Yosys with read_slang built in, Python 3 with NumPy and pytest
(and matplotlib for `make plots`), GNU make, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in signoff/pending.

Run the whole transistor loop at the typical corner and show its result:

    make lock

Run the tests that CI runs (the unit tests, then the whole sign-off, then the open list):

    make check

While you work on one block, run its bench at one corner, for example:

    make bench BENCH=div2 CORNER=ss_hot

Each bench's circuit is a plain ngspice deck in benches/decks/, which holds the typical run's
values. The bench scripts set a deck's values for their corner and sweep, run it and read its
results. To run one deck by hand at the typical corner, in build/deck/NAME:

    make deck DECK=ring_probe

Sweeps that take longer than CI allows are make targets whose results are recorded in doc/:
`make wire-double` (the whole sign-off with every wire load doubled, doc/wire_double.rst),
`make crossings` (doc/crossings.rst) and `make presets` (the lock runs with deliberate preset
offsets). `make margins` and `make plots` redraw the datasheet's tables and plots from those runs.

## CI schedule

The CI run of commit c1df1f7 took 72.5 minutes of wall time on 8 cores (4336 s for the whole
sign-off, 700 s of it for the three faults). During its last 30 minutes a second sign-off (the
doubled wire loads, on 4 cores) ran on the same machine, which lengthened the lock runs. The CPU time
that each bench printed in that run, with every bench running in parallel:

| Bench | tt | ss_hot | ff_cold | Budget a corner |
|---|---|---|---|---|
| ring | 366 s | 401 s | 422 s | 8 min |
| div2 (four runs a corner) | 85 to 88 s a run | 86 to 93 s a run | 89 to 130 s a run | 1.5 min a run |
| div2_mc | 168 s | 181 s | 197 s | 3 min |
| divn | 288 s | 349 s | 340 s | 3 min |
| pfd_cp | 107 s | 99 s (239 s at -40 C) | 120 s | 3 min |
| model, noise budget included | 340 s | 357 s | 356 s | 8 min |
| lock_tt | 1789 s | | | 20 min |
| lock | 1680 s | 1634 s | 2638 s | 20 min |
| cycles | 498 s | 444 s | 724 s | 4 min |
| logic | 32 s | | | 5 min |

The benches printed 14907 CPU s and the fault runs 1585 s (the pump-trim fault reruns the model bench
at every corner, 1088 s), 16493 s (275 minutes) in all, against the 180-minute budget. On a 2-core
machine that is at least 137 minutes, over CI's 120-minute limit. The benches' CPU times run alone,
one at a time, have not been measured, so whether their sum is within 200 minutes is not known. The lock benches (7741 s) are the
largest share. Cutting them to 50 reference cycles was tried and fails the settling check at ff_cold
(doc/design_notes.rst), so the miss is listed in signoff/pending (budget_ci_cpu), with the lock,
cycles and divn benches over their own budgets.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and cells/pll_core.sp, the analog top |
| benches/ | the sign-off benches and their measurement code, with their ngspice decks in benches/decks/ |
| rtl/ | the control logic, pll_ctrl, in synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model of each block and of the analog top, and the linear loop model |
| tb/ | the logic's self-checking bench and reset test, and the Icarus tops of the model's phase step and cold start |
| signoff/ | the sign-off configuration, the specification's limits and the open list |
| doc/ | datasheet, design review, design notes, crossings and plots |
| tests/ | unit tests of the measurement code, with cases/ and fixtures/ |
