* Converter code register held without a load
.include corner.sp
* The bench writes the clock, load, preset and code schedules at its corner's vdd.

* run length and time steps
.param tstep=2e-12
.param tmax=5e-08
.param tstop=5e-05

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* half-rate clock through an inverter pair
* The bench runs two clock cycles at the start, so that the retiming flip-flops sample the low
* divider output, and then holds the clock still and high for the whole run. Held low, the
* flip-flops' last node would float and drift until the converter started. The converter never
* starts, and the time step can grow through the holds.
Vclk clk_src 0 pwl(0 0 1e-08 0)
Nck1_p clk_mid clk_src vdd vdd pmos_lvt nfin=2
Nck1_n clk_mid clk_src 0 0 nmos_lvt nfin=2
Nck2_p clk clk_mid vdd vdd pmos_lvt nfin=2
Nck2_n clk clk_mid 0 0 nmos_lvt nfin=2

* divider output, held low
Vin in 0 0

* load pulses through an inverter pair
Vload load_src 0 pwl(0 0 1e-08 0)
Nld1_p load_mid load_src vdd vdd pmos_lvt nfin=1
Nld1_n load_mid load_src 0 0 nmos_lvt nfin=1
Nld2_p load load_mid vdd vdd pmos_lvt nfin=2
Nld2_n load load_mid 0 0 nmos_lvt nfin=2

* preset through an inverter pair
Vpreset preset_src 0 pwl(0 0 1e-08 0)
Nps1_p preset_mid preset_src vdd vdd pmos_lvt nfin=1
Nps1_n preset_mid preset_src 0 0 nmos_lvt nfin=1
Nps2_p preset preset_mid vdd vdd pmos_lvt nfin=1
Nps2_n preset preset_mid 0 0 nmos_lvt nfin=1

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

* converter, its register loaded from the pulse source instead of its own output
Xdut in clk sel code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 load preset out vdd_dut 0 dtc

* loads on out: the detector's data input, and the PFD's fb input stage (a 1-fin inverter)
Xbbpd 0 out 0 0 0 0 early vdd 0 bbpd
Npfd_p pfd_fbb out vdd vdd pmos_lvt nfin=1
Npfd_n pfd_fbb out 0 0 nmos_lvt nfin=1

* guard windows
* dtc.py writes a breakpoint every few picoseconds from just before each clock, load, preset
* and input edge until the register and the bank have settled, because ASAP7 stops on a NaN
* where a long step meets a switching edge.
Vguard guard 0 pwl(0 0 1e-08 1)
Rguard guard 0 1k

* wire load
Cw_clk_mid clk_mid 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_load_mid load_mid 0 {cwire}
Cw_load load 0 {cwire}
Cw_preset_mid preset_mid 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_out out 0 {cwire}
Cw_early early 0 {cwire}
Cw_pfd_fbb pfd_fbb 0 {cwire}

* start state: the ramp source at its operating point, which the bench writes here
.ic v(xdut.xcore.xsource.gate)=0.451 v(xdut.xcore.xsource.servo)=0.452

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
save v(load) v(preset) v(out)
run
wrdata dtc_hold.dat v(load) v(preset) v(out)
echo RUN_COMPLETE
.endc
.end
