* Converter delay over a schedule of codes, one input edge a reference period
.include corner.sp
* The bench writes the input, select and code schedules at its corner's vdd.

* clock period, edges and run length
.param clk_period=4e-10
.param clk_edge=6e-11
.param clk_width=1.4e-10
.param tstep=2e-12
.param tstop=2e-08

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* half-rate clock with 15% edges through an inverter pair
Vclk clk_src 0 pulse(0 {vdd} {clk_period} {clk_edge} {clk_edge} {clk_width} {clk_period})
Nck1_p clk_mid clk_src vdd vdd pmos_lvt nfin=2
Nck1_n clk_mid clk_src 0 0 nmos_lvt nfin=2
Nck2_p clk clk_mid vdd vdd pmos_lvt nfin=2
Nck2_n clk clk_mid 0 0 nmos_lvt nfin=2

* divider output: one clock period high just after a clock edge, through an inverter pair
Vin in_src 0 pwl(0 0 1e-08 0)
Nin1_p in_mid in_src vdd vdd pmos_lvt nfin=1
Nin1_n in_mid in_src 0 0 nmos_lvt nfin=1
Nin2_p in in_mid vdd vdd pmos_lvt nfin=2
Nin2_n in in_mid 0 0 nmos_lvt nfin=2

* select and code bits
Vsel sel 0 pwl(0 0 1e-08 0)
Vcode9 code9 0 pwl(0 0 1e-08 0)
Vcode8 code8 0 pwl(0 0 1e-08 0)
Vcode7 code7 0 pwl(0 0 1e-08 0)
Vcode6 code6 0 pwl(0 0 1e-08 0)
Vcode5 code5 0 pwl(0 0 1e-08 0)
Vcode4 code4 0 pwl(0 0 1e-08 0)
Vcode3 code3 0 pwl(0 0 1e-08 0)
Vcode2 code2 0 pwl(0 0 1e-08 0)
Vcode1 code1 0 pwl(0 0 1e-08 0)
Vcode0 code0 0 pwl(0 0 1e-08 0)

* preset, held low by the bench
Vpreset preset 0 0

* start guard
* dtc.py writes breakpoints over the first clock edge. At ff_cold ASAP7 stopped on a NaN there at
* the 5 ps step, where the converter still carries the start's arbitrary levels and the register
* holds a small code.
Vguard guard 0 0
Rguard guard 0 1k

* converter, its register loaded by its own output as in the loop
Xdut in clk sel code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out preset out vdd_dut 0 dtc

* loads on out: the detector's data input, and the PFD's fb input stage (a 1-fin inverter)
Xbbpd 0 out 0 0 0 0 early vdd 0 bbpd
Npfd_p pfd_fbb out vdd vdd pmos_lvt nfin=1
Npfd_n pfd_fbb out 0 0 nmos_lvt nfin=1

* wire load
Cw_clk_mid clk_mid 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_in_mid in_mid 0 {cwire}
Cw_in in 0 {cwire}
Cw_out out 0 {cwire}
Cw_early early 0 {cwire}
Cw_pfd_fbb pfd_fbb 0 {cwire}

* start state: the ramp source's servo and gate filter at their operating point
.ic v(xdut.xcore.xsource.gate)=0.451 v(xdut.xcore.xsource.servo)=0.452

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata dtc_sweep.dat v(clk) v(out) i(Vdut)
echo RUN_COMPLETE
.endc
.end
