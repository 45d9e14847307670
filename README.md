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
                +- en          pll_ctrl (logic on clk_ref): band[6:0], trim[4:0], m[3:0], preset, vsel[1:0], en, cnt_en
```

## Results

RESULTS_TABLE

## Running it

You need ngspice 45 with its OSDI support, the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy and
pytest, GNU make, and the sign-off command `signoff`, which judges every figure against the
specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in signoff/pending.

Run the whole transistor loop at the typical corner and show its result:

    make lock

Run the tests that CI runs (the unit tests, then the whole sign-off, then the open list):

    make check

While you work on one block, run its bench at one corner, for example:

    make bench BENCH=div2 CORNER=ss_hot

## CI schedule

SCHEDULE_TABLE

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and cells/pll_core.sp, the analog top |
| benches/ | the sign-off benches and their measurement code |
| model/ | behavioural blocks for the loop runs and the linear loop model |
| signoff/ | the sign-off configuration, the specification's limits and the open list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests of the measurement code, with cases/ and fixtures/ |
