* Ring noise: phase steps of charge kicks on the ring nodes
.include corner.sp
* The bench writes vctrl, the band bits, the kick schedules, the start state and the run length.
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

* Charge kicks, each a 2 ps triangle. The bench puts 10 on a1, 8 on outp and one on each
* supply node, placed by the node's slew; the defaults give one kick a node.
ikick_a1 0 xring.a1 pwl(0 0 1.0e-09 0 1.001e-09 0.001 1.002e-09 0)
ikick_outp 0 outp pwl(0 0 2.0e-09 0 2.001e-09 0.001 2.002e-09 0)
ikick_vgnd 0 xring.vgnd pwl(0 0 3.0e-09 0 3.001e-09 0.002 3.002e-09 0)
ikick_vdl 0 xring.vdl pwl(0 0 4.0e-09 0 4.001e-09 0.002 4.002e-09 0)

* start state; the bench restarts from the last state of the settling run
.ic v(outp)=0 v(outn)=0.7

.control
set wr_singlescale
set wr_vecnames
tran 1p 6e-09 0 1.5e-12
wrdata ring_noise_kick.dat v(xring.a1) v(xring.a2) v(outp) v(xring.b1) v(xring.b2) v(outn) v(xring.vgnd) v(xring.vdl)
echo RUN_COMPLETE
.endc
.end
