* Loop model: bias settling after en rises
.include corner.sp
* The bench writes the trim bits and the held levels at its corner's vdd.
.options method=trap

* supply, bias controls and trim code 11
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1e-09 0 1.02e-09 {vdd})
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

* switches off and vctrl held by a source
vup up 0 0
vupb upb 0 0.7
vdn dn 0 0
vdnb dnb 0 0.7
vctrl vctrl 0 0.35

.control
set wr_singlescale
set wr_vecnames
tran 1p 2e-07 0 1e-10
wrdata model_bias.dat v(nbias)
echo RUN_COMPLETE
.endc
.end
