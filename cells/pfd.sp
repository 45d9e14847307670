* Phase-frequency detector
.subckt pfd ref fb pfd_en up upb dn dnb vdd vss

* input buffers
* 1 fin: ref and fb each see one small gate, through matched paths
Nrefinv1p refb ref vdd vdd pmos_lvt nfin=1
Nrefinv1n refb ref vss vss nmos_lvt nfin=1
Nrefinv2p refbuf refb vdd vdd pmos_lvt nfin=1
Nrefinv2n refbuf refb vss vss nmos_lvt nfin=1
Nfbinv1p fbb fb vdd vdd pmos_lvt nfin=1
Nfbinv1n fbb fb vss vss nmos_lvt nfin=1
Nfbinv2p fbbuf fbb vdd vdd pmos_lvt nfin=1
Nfbinv2n fbbuf fbb vss vss nmos_lvt nfin=1

* reference side
Nrefarmp0 refarm_0 refbuf vdd vdd pmos_lvt nfin=2
Nrefarmp1 refarm upcore refarm_0 vdd pmos_lvt nfin=2
Nrefarmn0 refarm refbuf vss vss nmos_lvt nfin=1
Nrefarmn1 refarm upcore vss vss nmos_lvt nfin=1
* 4-fin pull-up: upcore must rise well before the reset it starts
Nupcorep0 upcore_0 refarm vdd vdd pmos_lvt nfin=4
Nupcorep1 upcore_1 refdone upcore_0 vdd pmos_lvt nfin=4
Nupcorep2 upcore reset upcore_1 vdd pmos_lvt nfin=4
Nupcoren0 upcore refarm vss vss nmos_lvt nfin=1
Nupcoren1 upcore refdone vss vss nmos_lvt nfin=1
Nupcoren2 upcore reset vss vss nmos_lvt nfin=1
Nrefdonep0 refdone_0 refarm vdd vdd pmos_lvt nfin=2
Nrefdonep1 refdone refdoneb refdone_0 vdd pmos_lvt nfin=2
Nrefdonen0 refdone refarm vss vss nmos_lvt nfin=1
Nrefdonen1 refdone refdoneb vss vss nmos_lvt nfin=1
Nrefdonebp0 refdoneb_0 refdone vdd vdd pmos_lvt nfin=2
Nrefdonebp1 refdoneb reset refdoneb_0 vdd pmos_lvt nfin=2
Nrefdonebn0 refdoneb refdone vss vss nmos_lvt nfin=1
Nrefdonebn1 refdoneb reset vss vss nmos_lvt nfin=1

* feedback side
Nfbarmp0 fbarm_0 fbbuf vdd vdd pmos_lvt nfin=2
Nfbarmp1 fbarm dncore fbarm_0 vdd pmos_lvt nfin=2
Nfbarmn0 fbarm fbbuf vss vss nmos_lvt nfin=1
Nfbarmn1 fbarm dncore vss vss nmos_lvt nfin=1
Ndncorep0 dncore_0 fbarm vdd vdd pmos_lvt nfin=4
Ndncorep1 dncore_1 fbdone dncore_0 vdd pmos_lvt nfin=4
Ndncorep2 dncore reset dncore_1 vdd pmos_lvt nfin=4
Ndncoren0 dncore fbarm vss vss nmos_lvt nfin=1
Ndncoren1 dncore fbdone vss vss nmos_lvt nfin=1
Ndncoren2 dncore reset vss vss nmos_lvt nfin=1
Nfbdonep0 fbdone_0 fbarm vdd vdd pmos_lvt nfin=2
Nfbdonep1 fbdone fbdoneb fbdone_0 vdd pmos_lvt nfin=2
Nfbdonen0 fbdone fbarm vss vss nmos_lvt nfin=1
Nfbdonen1 fbdone fbdoneb vss vss nmos_lvt nfin=1
Nfbdonebp0 fbdoneb_0 fbdone vdd vdd pmos_lvt nfin=2
Nfbdonebp1 fbdoneb reset fbdoneb_0 vdd pmos_lvt nfin=2
Nfbdonebn0 fbdoneb fbdone vss vss nmos_lvt nfin=1
Nfbdonebn1 fbdoneb reset vss vss nmos_lvt nfin=1

* reset when both have fired, or while pfd_en is low
Nbothp0 both_0 refdone vdd vdd pmos_lvt nfin=4
Nbothp1 both_1 refarm both_0 vdd pmos_lvt nfin=4
Nbothp2 both_2 fbdone both_1 vdd pmos_lvt nfin=4
Nbothp3 both fbarm both_2 vdd pmos_lvt nfin=4
Nbothn0 both refdone vss vss nmos_lvt nfin=1
Nbothn1 both refarm vss vss nmos_lvt nfin=1
Nbothn2 both fbdone vss vss nmos_lvt nfin=1
Nbothn3 both fbarm vss vss nmos_lvt nfin=1
* The reset delay is a resistor into gate capacitance. Both move the same way over corners,
* so the pulse stays within 33 to 47 ps where gate delays alone spread 1.75 to 1.
Rdelay both bothdelay {28k*rscale}
* 6 fins: the load that the delay resistor charges
Nbothinvp bothb bothdelay vdd vdd pmos_lvt nfin=6
Nbothinvn bothb bothdelay vss vss nmos_lvt nfin=6
Nresetn0 reset_0 bothb vss vss nmos_lvt nfin=3
Nresetn1 reset pfd_en reset_0 vss nmos_lvt nfin=3
Nresetp0 reset bothb vdd vdd pmos_lvt nfin=4
Nresetp1 reset pfd_en vdd vdd pmos_lvt nfin=4

* complementary outputs
* 3 fins drive the 8-fin pump switches. The 1-fin pass gate delays upb and dnb like the inverter before up and dn.
Nupinvp upcoreb upcore vdd vdd pmos_lvt nfin=2
Nupinvn upcoreb upcore vss vss nmos_lvt nfin=2
Nupdrivep up upcoreb vdd vdd pmos_lvt nfin=3
Nupdriven up upcoreb vss vss nmos_lvt nfin=3
Nuppassn uppass vdd upcore vss nmos_lvt nfin=1
Nuppassp uppass vss upcore vdd pmos_lvt nfin=1
Nupbdrivep upb uppass vdd vdd pmos_lvt nfin=3
* 4-fin pull-down: the PMOS UP switch opens later than the NMOS DN switch, so a faster upb fall
* evens their charge at codes 11 and 31 (static phase +2.3 to +1.4 ps at code 31, tt)
Nupbdriven upb uppass vss vss nmos_lvt nfin=4
Ndninvp dncoreb dncore vdd vdd pmos_lvt nfin=2
Ndninvn dncoreb dncore vss vss nmos_lvt nfin=2
Ndndrivep dn dncoreb vdd vdd pmos_lvt nfin=3
Ndndriven dn dncoreb vss vss nmos_lvt nfin=3
Ndnpassn dnpass vdd dncore vss nmos_lvt nfin=1
Ndnpassp dnpass vss dncore vdd pmos_lvt nfin=1
Ndnbdrivep dnb dnpass vdd vdd pmos_lvt nfin=3
Ndnbdriven dnb dnpass vss vss nmos_lvt nfin=3

* wire load
Cw_both both vss {cwire}
Cw_both_0 both_0 vss {cwire}
Cw_both_1 both_1 vss {cwire}
Cw_both_2 both_2 vss {cwire}
Cw_bothb bothb vss {cwire}
Cw_bothdelay bothdelay vss {cwire}
Cw_dncore dncore vss {cwire}
Cw_dncoreb dncoreb vss {cwire}
Cw_dnpass dnpass vss {cwire}
Cw_fbarm fbarm vss {cwire}
Cw_fbarm_0 fbarm_0 vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fbbuf fbbuf vss {cwire}
Cw_dncore_0 dncore_0 vss {cwire}
Cw_dncore_1 dncore_1 vss {cwire}
Cw_fbdone fbdone vss {cwire}
Cw_fbdone_0 fbdone_0 vss {cwire}
Cw_fbdoneb fbdoneb vss {cwire}
Cw_fbdoneb_0 fbdoneb_0 vss {cwire}
Cw_refarm refarm vss {cwire}
Cw_refarm_0 refarm_0 vss {cwire}
Cw_refb refb vss {cwire}
Cw_refbuf refbuf vss {cwire}
Cw_refdone refdone vss {cwire}
Cw_refdone_0 refdone_0 vss {cwire}
Cw_refdoneb refdoneb vss {cwire}
Cw_refdoneb_0 refdoneb_0 vss {cwire}
Cw_reset reset vss {cwire}
Cw_reset_0 reset_0 vss {cwire}
Cw_upcore_0 upcore_0 vss {cwire}
Cw_upcore_1 upcore_1 vss {cwire}
Cw_upcore upcore vss {cwire}
Cw_upcoreb upcoreb vss {cwire}
Cw_uppass uppass vss {cwire}
.ends pfd
