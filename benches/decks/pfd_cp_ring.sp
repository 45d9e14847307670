* PFD and charge pump: band 0 ring frequency at one vctrl level
.include corner.sp
* The bench writes vctrl and the .ic level of each run.

* chgtol far below the default, because node charges here are near 1e-16 C
.options method=trap chgtol=1e-17

* supply, control and band 0
vsupply vdd 0 {vdd}
vctrl vctrl 0 0.301
xring vctrl 0 0 0 0 0 0 0 outp outn vdd 0 ring_vco

* loads
cloadp outp 0 {3f*cscale}
cloadn outn 0 {3f*cscale}

* start the ring off balance
.ic v(outp)=0 v(outn)=0.7

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.1p 3e-09 0 1p uic
wrdata pfd_cp_ring.dat v(outp)
echo RUN_COMPLETE
.endc
.end
