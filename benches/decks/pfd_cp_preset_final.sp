* PFD and charge pump: preset at the 0.64 vdd tap, final levels
.include corner.sp
* The bench writes the vsel, preset and trim levels at its corner's vdd.
* chgtol far below the default, because node charges here are near 1e-16 C
.options method=trap chgtol=1e-17

* supply and static controls, trim code 11
vsupply vdd 0 {vdd}
vsel1 vsel1 0 0.7
vsel0 vsel0 0 0
vpreset preset 0 0.7
vtrim0 trim0 0 0.7
vtrim1 trim1 0 0.7
vtrim2 trim2 0 0
vtrim3 trim3 0 0.7
vtrim4 trim4 0 0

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

* pfd_en holds the PFD in reset under preset, so up and dn are held low
venable en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let vc1_final = v(vc1)
let vctrl_final = v(vctrl)
print vc1_final vctrl_final
echo RUN_COMPLETE
.endc
.end
