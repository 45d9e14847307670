* Pump noise: current noise into vctrl held at the lock level, UP and DN on, then idle
.include corner.sp
* The bench writes the trim bits, the gate levels, the vctrl hold and the supply level.
* At the default vntol one pump operating point at ff_cold read DN 6% low, so it converges to 10 nV.
.options method=trap vntol=1e-8

* supply, bias controls and trim code 11
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 0
vpreset preset 0 0
vtrim4 trim4 0 0.0
vtrim3 trim3 0 0.7
vtrim2 trim2 0 0.0
vtrim1 trim1 0 0.7
vtrim0 trim0 0 0.7

* bias, pump and filter
xbias en vsel1 vsel0 nbias vset vdd 0 bias
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd 0 cp
xfilter vctrl vc1 0 loop_filter

* wire loads
cw1 nbias 0 {cwire}
cw2 vset 0 {cwire}
cw3 up 0 {cwire}
cw4 upb 0 {cwire}
cw5 dn 0 {cwire}
cw6 dnb 0 {cwire}
cw7 vc1 0 {cwire}
cw8 vctrl 0 {cwire}

* UP and DN both on
vup up 0 0.7
vupb upb 0 0
vdn dn 0 0.7
vdnb dnb 0 0

* The holding source is the noise input, because it is the one source with an AC value that
* changes nothing else in the deck.
vhold vctrl 0 dc 0.35 ac 1
hsense sense 0 vhold 1
* With UP and DN both on, the dump node is held only by off switches, whose leakage at ss and
* -40 C is too small for the operating point to converge. A noiseless 1G resistor to vctrl holds
* the node near vctrl, where it sits in lock.
rdumphold xcp.dump vctrl 1e+09 noisy=0

.control
set wr_singlescale
set wr_vecnames
* supply level (V) for the alters, as a plain number because a brace value lands one rounding step off
compose supply values 0.7

* UP and DN both on; each noise run adds two plots, the density first
noise v(sense) vhold dec 10 1k 1g
setplot noise1
wrdata pump_noise_on.dat onoise_spectrum

* Pump idle. The dump hold rises to 1T, because here the pump drives the node and 1G would pass
* a share of its noise to vctrl.
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = 0
alter vdnb dc = supply
alter rdumphold resistance = 1e+12
noise v(sense) vhold dec 10 1k 1g
setplot noise3
wrdata pump_noise_idle.dat onoise_spectrum

echo RUN_COMPLETE
.endc
.end
