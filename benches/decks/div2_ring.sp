* Ring at band 24 with its analog-top loads
.include corner.sp

* supply, control at mid window and band 24
vdd vdd 0 {vdd}
vctrl vctrl 0 {0.5*vdd}
vband6 band6 0 {0*vdd}
vband5 band5 0 {0*vdd}
vband4 band4 0 {1*vdd}
vband3 band3 0 {1*vdd}
vband2 band2 0 {0*vdd}
vband1 band1 0 {0*vdd}
vband0 band0 0 {0*vdd}
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 ring_vco

* output buffer with its load, and its dummy
xbuffer outp clk_adc vdd 0 out_buffer
xdummy outn clk_dummy vdd 0 out_buffer
cload clk_adc 0 {20f*cscale}

* divider and converter
xdiv outp outn qp qn vdd 0 div2_cml
xlevel qp qn half vdd 0 cml2cmos

* divn and cal_counter clock pins
Nloadp1 load1 half vdd vdd pmos_lvt nfin=4
Nloadn1 load1 half 0 0 nmos_lvt nfin=4
Nloadp2 load2 half vdd vdd pmos_lvt nfin=4
Nloadn2 load2 half 0 0 nmos_lvt nfin=4
cpins half 0 3f
cload1 load1 0 1f
cload2 load2 0 1f

* wire load
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_adc clk_adc 0 {cwire}
cw_dummy clk_dummy 0 {cwire}
cw_qp qp 0 {cwire}
cw_qn qn 0 {cwire}
cw_half half 0 {cwire}

* analysis
.ic v(outp)=0 v(outn)={vdd}
.options method=trap
.tran 1e-12 3e-09 0 1e-12
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(outp) v(outn)
echo RUN_COMPLETE
.endc
.end
