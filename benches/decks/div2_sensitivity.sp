* Divide-by-2 input sensitivity with a sine clock
.include corner.sp

* clock amplitude and frequency, time step and run length (a 5 GHz run by hand)
.param amplitude=0.1
.param frequency=5e9
.param tstep=0.3e-12
.param tstop=9.6e-9
* 180 ohm: close to the ring's own drive, the mean of the pull-down and pull-up
* resistances (156 and 197 ohm) measured at tt on the ring's 60-fin output devices at half swing
.param source_ohms=180

* clock drive about vdd/2
vclkp sp 0 sin({vdd/2} {amplitude} {frequency})
vclkn sn 0 sin({vdd/2} {-amplitude} {frequency})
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

* tip both latches off their balance point at the start
ikick 0 qp pwl(0 0 2p 2u 20p 2u 22p 0)

.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
wrdata sensitivity.txt v(clkp) v(clkn) v(qp) v(qn)
echo RUN_COMPLETE
.endc
.end
