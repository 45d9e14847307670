* CML divide-by-2
.subckt div2_cml clkp clkn qp qn vdd vss
* Series-gated master-slave flip-flop with QB fed back to D, as in "48 GHz Static
* Frequency Divider in Ultrafast Transferred-Substrate Heterojunction Bipolar Transistor
* Technology", section IV. Each clock switch has its source on vss in place of a tail.

* master latch, samples while clkp is high
* 6k: gm R of the hold pair stays above 2 at ss, 125 C and R x0.8
R1 vdd mp {6k*rscale}
R2 vdd mn {6k*rscale}
* 4 fins: driven by the full slave swing, so sized for speed
Nms1 mn qn ms vss nmos_lvt nfin=4
Nms2 mp qp ms vss nmos_lvt nfin=4
* 10 fins: about 4.6 uA a fin at balance at tt, where gm/Id is near 15
Nmh1 mn mp mh vss nmos_lvt nfin=10
Nmh2 mp mn mh vss nmos_lvt nfin=10
* 2 fins: the sample current (about 35 uA at tt) only has to tip the latch, and the
* ring sees a light load
Nmc1 ms clkp vss vss nmos_lvt nfin=2
* 6 fins: the hold switch outweighs the sample switch at the clock crossing, so slow
* ring edges cannot race through both latches. "A 40-GHz Frequency Divider in 90-nm
* CMOS Technology", section II, weights the two paths the other way for speed, which
* this divider has to spare.
Nmc2 mh clkn vss vss nmos_lvt nfin=6

* slave latch, samples while clkn is high
R3 vdd qp {6k*rscale}
R4 vdd qn {6k*rscale}
Nss1 qn mp ss vss nmos_lvt nfin=4
Nss2 qp mn ss vss nmos_lvt nfin=4
Nsh1 qn qp sh vss nmos_lvt nfin=10
Nsh2 qp qn sh vss nmos_lvt nfin=10
Nsc1 ss clkn vss vss nmos_lvt nfin=2
Nsc2 sh clkp vss vss nmos_lvt nfin=6

* wire load
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_ms ms vss {cwire}
Cw_mh mh vss {cwire}
Cw_ss ss vss {cwire}
Cw_sh sh vss {cwire}
.ends div2_cml
