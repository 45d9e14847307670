* Loop model: divn delay from the half-rate clock edge to fb
.include corner.sp
* The bench writes the half-rate clock and the ratio bits.
.options method=trap

* supply and half-rate clock
vdd vdd 0 {vdd}
vhalfsrc halfsrc 0 pulse(0 {vdd} 2e-10 3.51e-12 3.51e-12 1.9649e-10 4e-10)
rhalf halfsrc half {1k*rscale}

* ratio bits (N / 2), preset release and a quiet PFD as fb's load
vm3 m3 0 0.7
vm2 m2 0 0
vm1 m1 0 0.7
vm0 m0 0 0
vpreset preset 0 pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0)
vref ref 0 0
vpfden pfd_en 0 0
xdivn half m3 m2 m1 m0 0 preset fb vdd 0 divn
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* wire loads
cw1 half 0 {cwire}
cw2 fb 0 {cwire}

.control
set wr_singlescale
set wr_vecnames
* start from zero, because divn's dynamic flip-flops have no DC point
tran 1p 5.8e-09 0 1.5e-12 uic
wrdata model_divider.dat v(half) v(fb)
echo RUN_COMPLETE
.endc
.end
