* Divide-by-2 with a ring-shaped clock
.include corner.sp

* ring output resistance, slave start level and run length (tt values at 5 GHz)
.param source_ohms=883.214
.param qp_start=0.4245851969
.param qn_start=0.4205851969
.param tstep=2e-12
.param tstop=6.4e-09

* clock drive
* A 5 GHz pulse pair serves a run by hand. The bench replays the ring's own output shape here.
vclkp sp 0 pulse(0 {vdd} 0 20p 20p 80p 200p)
vclkn sn 0 pulse({vdd} 0 0 20p 20p 80p 200p)
rclkp sp clkp {source_ohms}
rclkn sn clkn {source_ohms}

* device under test
vdiv vdiv 0 {vdd}
xdiv clkp clkn qp qn vdiv 0 div2_cml
vlevel vlevel 0 {vdd}
xlevel qp qn out vlevel 0 cml2cmos

* divn and cal_counter clock pins
vload vload 0 {vdd}
Nloadp1 load1 out vload vload pmos_lvt nfin=4
Nloadn1 load1 out 0 0 nmos_lvt nfin=4
Nloadp2 load2 out vload vload pmos_lvt nfin=4
Nloadn2 load2 out 0 0 nmos_lvt nfin=4
cpins out 0 3f
cload1 load1 0 1f
cload2 load2 0 1f

* wire load
cw_clkp clkp 0 {cwire}
cw_clkn clkn 0 {cwire}
cw_qp qp 0 {cwire}
cw_qn qn 0 {cwire}
cw_out out 0 {cwire}

* start the slave holding a small imbalance
.ic v(qp)={qp_start} v(qn)={qn_start}
.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clkp) v(clkn) v(qp) v(qn) v(out) i(vdiv) i(vlevel)
echo RUN_COMPLETE
.endc
.end
