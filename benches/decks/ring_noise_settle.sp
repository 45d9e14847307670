* Ring noise: free-running ring settled at the lock point
.include corner.sp
* The bench writes vctrl, the band bits, the .ic level and the run length.
.options method=trap

* supply, control and band bits
vdd vdd 0 {vdd}
vctrl vctrl 0 0.34547
vband6 band6 0 0
vband5 band5 0 0
vband4 band4 0 0.7
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0.7
vband0 band0 0 0
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 ring_vco

* buffer, divider and wire loads, without the level converter, which loads only the divider
xbuffer outp clk_adc vdd 0 out_buffer
xdummy outn clk_dummy vdd 0 out_buffer
cload clk_adc 0 {20f*cscale}
xdiv2 outp outn qp qn vdd 0 div2_cml
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 clk_dummy 0 {cwire}
cw4 qp 0 {cwire}
cw5 qn 0 {cwire}
cw7 clk_adc 0 {cwire}

* start the ring off balance
.ic v(outp)=0 v(outn)=0.7

.control
set wr_singlescale
set wr_vecnames
tran 1p 1.978e-09 0 1.5e-12
wrdata ring_noise_settle.dat all
echo RUN_COMPLETE
.endc
.end
