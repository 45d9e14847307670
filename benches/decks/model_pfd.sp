* Loop model: PFD delay and reset pulse on aligned ref and fb edges
.include corner.sp
* The bench writes the trim bits and vctrl at the lock point.
.options method=trap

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

* vctrl held at the lock level
vctrl vctrl 0 0.35

* ref and fb edges together, through a resistor
vrefsrc refsrc 0 pwl(0 0 1e-09 0 1.02e-09 {vdd})
vfbsrc fbsrc 0 pwl(0 0 1e-09 0 1.02e-09 {vdd})
rref refsrc ref {1k*rscale}
rfb fbsrc fb {1k*rscale}
cw9 ref 0 {cwire}
cw10 fb 0 {cwire}
* raise pfd_en before the edges, because with it high the latches have no unique DC point
vpfden pfd_en 0 pwl(0 0 0.3n 0 0.32n {vdd})
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

.control
set wr_singlescale
set wr_vecnames
tran 1p 2e-09 0 2e-12
wrdata model_pfd.dat v(ref) v(fb) v(up) v(dn)
echo RUN_COMPLETE
.endc
.end
