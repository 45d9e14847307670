* PFD and charge pump: release from preset with ref and fb aligned
.include corner.sp
* The bench writes the vsel tap and the trim bits of each run, and the pump's .nodeset seeds
* where a rerun needs them.

* chgtol far below the default, because node charges here are near 1e-16 C
.options method=trap chgtol=1e-17

* supply and static controls, trim code 11
vsupply vdd 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 0.7
* preset falls and pfd_en rises like logic outputs, through a resistor with one shared edge
vpresetsrc presetsrc 0 pwl(0 {vdd} 4.500000e-09 {vdd} 4.520000e-09 0)
rpreset presetsrc preset {1k*rscale}
cw11 preset 0 {cwire}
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

* ref and fb from pulse sources through a resistor
vrefsrc refsrc 0 pulse(0 {vdd} 1.000000e-09 2e-11 2e-11 1.980000e-09 4e-09 10)
vfbsrc fbsrc 0 pulse(0 {vdd} 1.000000e-09 2e-11 2e-11 1.980000e-09 4e-09 10)
rref refsrc ref {1k*rscale}
rfb fbsrc fb {1k*rscale}
cw9 ref 0 {cwire}
cw10 fb 0 {cwire}
venable en 0 {vdd}
vpfdenable pfdensrc 0 pwl(0 0 4.500000e-09 0 4.520000e-09 {vdd})
rpfdenable pfdensrc pfden {1k*rscale}
cw12 pfden 0 {cwire}
xpfd ref fb pfden up upb dn dnb vdd 0 pfd

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1p 3.650000e-08 0 1e-10
wrdata pfd_cp_release.dat v(vctrl) v(vc1) i(vsupply)
echo RUN_COMPLETE
.endc
.end
