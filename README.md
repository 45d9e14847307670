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

The figures below are from schematic simulation in ngspice, in the CI run of commit 816d982 (``make
check`` on a clean clone), unless a row says otherwise. The model rows are not built yet.
doc/datasheet.rst has the figures of every bench at every corner.

| Figure | Result | Limit | Run | Source |
|---|---|---|---|---|
| Lock from a 50 ps phase error, N = 20: peak-to-peak phase error over the last ten reference cycles | 0.75 ps | at most 2 ps | lock_tt, tt | schematic, every block on transistors |
| Ring cycles counted wrong in those cycles | 0 | 0 | lock_tt, tt | schematic |
| Ring range, band 127 bottom to band 0 top | 1.36 to 8.51 GHz (tt) | | ring | schematic |
| Least overlap of adjacent bands | 61.4% (ss_hot) | at least 10% | ring, band table | schematic |
| Least inset of any N in its best band | 40.7% (ss_hot, ff_cold) | at least 25% | ring, band table | schematic |
| First divide-by-2 toggle range, worst of twelve runs | 0.625 to 45.9 GHz | 2.0 to 5.5 GHz | div2, every corner | schematic |
| Divide-by-2 duty cycle under mismatch, 20 seeds | 49.90 to 50.05% | 48 to 52% | div2_mc, every corner | schematic |
| divn right at every ratio up to | 9.92 GHz (ss_hot) | at least 2.5 GHz | divn, every corner | schematic |
| Reference spur, worst code | -76.4 dBc (ff_cold) | at most -35 dBc | pfd_cp, every corner | schematic, with the ring's measured gain |
| Static phase error, untrimmed | 7.7 ps (ss_hot) | at most 10 ps (stretch) | pfd_cp, every corner | schematic |
| Bandwidth, phase margin, lock time, jitter | not built yet | | | model |
| Power at 5.0 GHz in lock | not built yet | at most 20 mW | | |

In that run the ring bench finished at tt only: it ran past its time limit at ss_hot and stopped on a
wrongly refused counter level at ff_cold. Its ss_hot and ff_cold band figures here were computed from
the band tables that those runs wrote. The bench has since been made faster and mended, and run alone
at ss_hot and ff_cold (``signoff sim``), it met band_overlap, n_coverage and chain_follows_ring at
both. The whole CI has not been run again since that change.

## Running it

You need ngspice 45 with its OSDI support, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13
(`iverilog -g2012`), Verilator 5, Yosys with read_slang built in, Python 3 with NumPy and pytest, GNU
make, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in signoff/pending.

Run the whole transistor loop at the typical corner and show its result:

    make lock

Run the tests that CI runs (the unit tests, then the whole sign-off, then the open list):

    make check

While you work on one block, run its bench at one corner, for example:

    make bench BENCH=div2 CORNER=ss_hot

## CI schedule

The whole sign-off (``signoff run signoff/pll.toml``) took 1835 s of wall time on 8 cores in the CI
run of commit 816d982. The CPU time that each bench printed in that run:

| Bench | tt | ss_hot | ff_cold | Budget a corner |
|---|---|---|---|---|
| ring | 1210 s | over 1800 s, stopped (1079 s alone after the mend) | stopped early (1008 s alone after the mend) | 5 min |
| div2 (four runs a corner) | 40 to 42 s a run | 40 to 42 s a run | 40 to 42 s a run | 1.5 min a run |
| div2_mc | 137 s | 135 s | 205 s | 3 min |
| divn | 104 s | 132 s | 129 s | 3 min |
| pfd_cp | 103 s | 101 s | 175 s | 3 min |
| lock_tt | 1133 s | | | 20 min |
| fault div2_feedback_polarity | 35 s of wall time for all twelve runs | | | |

The ring bench is over its budget: it sweeps 128 bands at three control voltages with the step held
short, because the device model stops on a NaN at longer steps. signoff/pending lists it.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and cells/pll_core.sp, the analog top |
| benches/ | the sign-off benches and their measurement code |
| rtl/ | the control logic, pll_ctrl, in synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model of each block and of the analog top, and the linear loop model |
| tb/ | the logic's self-checking bench and reset test, and the Icarus tops of the model's phase step and cold start |
| signoff/ | the sign-off configuration, the specification's limits and the open list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests of the measurement code, with cases/ and fixtures/ |
