* Converter core skew of sel 1 against sel 0 at a held code
.include corner.sp
* The bench writes the input and select schedules and the code at its corner's vdd.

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

* select level in place of the register's sel_q, through a 1-fin inverter pair
Vsel sel_src 0 pwl(0 0 1e-08 0)
Nsel1_p sel_mid sel_src vdd vdd pmos_lvt nfin=1
Nsel1_n sel_mid sel_src 0 0 nmos_lvt nfin=1
Nsel2_p sel_q sel_mid vdd vdd pmos_lvt nfin=1
Nsel2_n sel_q sel_mid 0 0 nmos_lvt nfin=1

* code bits held in place of the register's outputs
Vq9 q9 0 0
Vq8 q8 0 0
Vq7 q7 0 0
Vq6 q6 0 0
Vq5 q5 0 0
Vq4 q4 0 0
Vq3 q3 0 0
Vq2 q2 0 0
Vq1 q1 0 0
Vq0 q0 0 0

* start guard
* The script writes breakpoints over the first clock edge, as in the sweep deck.
Vguard guard 0 0
Rguard guard 0 1k

* converter core without its register
Xdut in clk sel_q q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 out vdd_dut 0 dtc_core

* loads on out: the detector's data input, and the PFD's fb input stage (a 1-fin inverter)
Xbbpd 0 out 0 0 0 0 early vdd 0 bbpd
Npfd_p pfd_fbb out vdd vdd pmos_lvt nfin=1
Npfd_n pfd_fbb out 0 0 nmos_lvt nfin=1

* wire load
Cw_clk_mid clk_mid 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_in_mid in_mid 0 {cwire}
Cw_in in 0 {cwire}
Cw_sel_mid sel_mid 0 {cwire}
Cw_sel_q sel_q 0 {cwire}
Cw_out out 0 {cwire}
Cw_early early 0 {cwire}
Cw_pfd_fbb pfd_fbb 0 {cwire}

* start state: the ramp source's servo and gate filter at their operating point
.ic v(xdut.xsource.gate)=0.54 v(xdut.xsource.servo)=0.54

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata dtc_skew.dat v(clk) v(out) i(Vdut) v(xdut.ramp) v(xdut.sharp)
echo RUN_COMPLETE
.endc
.end
