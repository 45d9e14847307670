* Loaded ring at one band and control voltage
.include corner.sp

* supply and controls, band 18 at mid-window
* lock.py writes vctrl and the band bits as PWL schedules that step through several settings.
vdd vdd 0 {vdd}
vctrl vctrl 0 0.35
v_band6 band6 0 0
v_band5 band5 0 0
v_band4 band4 0 0.7
v_band3 band3 0 0
v_band2 band2 0 0
v_band1 band1 0 0.7
v_band0 band0 0 0

* ring with its loads
* divn is left out. It sits behind the level converter, and the core run's Newton step
* takes up what it moves (under 0.2 mV at every corner).
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 ring_vco
xbuffer outp clk_adc vdd 0 out_buffer
xdummy outn clk_dummy vdd 0 out_buffer
cload clk_adc 0 {20f*cscale}
xdiv2 outp outn qp qn vdd 0 div2_cml
xlevel qp qn half vdd 0 cml2cmos
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 clk_dummy 0 {cwire}
cw4 qp 0 {cwire}
cw5 qn 0 {cwire}
cw6 half 0 {cwire}
cw8 clk_adc 0 {cwire}

* analysis
* Start from uic with the outputs apart, because the operating point fails at ss_hot and
* ff_cold. The step is capped by corner, because ASAP7 stops on a NaN above it.
.ic v(outp)=0 v(outn)=0.7
.options method=trap
.tran 1p 6e-09 0 2.5e-12 uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata lock_ring.dat v(outp)
echo RUN_COMPLETE
.endc
.end
