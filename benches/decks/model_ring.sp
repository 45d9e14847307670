* Loop model: ring frequency at stepped control levels, with the divider and buffer loads
.include corner.sp
* The bench writes the vctrl steps, the band bits, the .ic level and the time step of each run.
.options method=trap

* supply, band bits and control
vdd vdd 0 {vdd}
* The bench holds each level long enough for the latch supply to settle and two cycles to be measured.
vctrl vctrl 0 pwl(0 0.252 1.867e-09 0.252 1.877e-09 0.301 3.734e-09 0.301 3.744e-09 0.35 5.601e-09 0.35 5.611e-09 0.399 7.468e-09 0.399 7.478e-09 0.448 1.867e-08 0.448)
vband6 band6 0 0
vband5 band5 0 0
vband4 band4 0 0.7
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0.7
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 ring_vco

* buffer, divider and wire loads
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
cw7 clk_adc 0 {cwire}

* start the ring off balance
.ic v(outp)=0 v(outn)=0.7

.control
set wr_singlescale
set wr_vecnames
* ASAP7 runs can stop on a NaN at steps of 2 ps and more
tran 1p 9.335e-09 0 1.5e-12
wrdata model_ring.dat v(outp) v(half)
echo RUN_COMPLETE
.endc
.end
