* Bang-bang phase detector
.subckt bbpd ref fb_dtc trim3 trim2 trim1 trim0 early vdd vss

* ref delay with trim
* 1 fin: ref and fb_dtc each see one small gate
Nrd1_p refb ref vdd vdd pmos_lvt nfin=1
Nrd1_n refb ref vss vss nmos_lvt nfin=1
* 1 fin: a weak driver, so a few fins of trim gate give 2 ps
Nrd2_p refm refb vdd vdd pmos_lvt nfin=1
Nrd2_n refm refb vss vss nmos_lvt nfin=1
Nrd3_p ckb refm vdd vdd pmos_lvt nfin=1
Nrd3_n ckb refm vss vss nmos_lvt nfin=1
* 2 fins: six fins of clock gates
Nrd4_p ck ckb vdd vdd pmos_lvt nfin=2
Nrd4_n ck ckb vss vss nmos_lvt nfin=2

* binary trim gates on refm
* Source and drain sit on the trim bit. A bit at vdd inverts the channel over the lower
* half of refm's rising edge, which is the part that is timed. A bit at 0 leaves only
* the overlap. Fins 4 to 32: about 2 ps a step at tt.
Nc0 trim0 refm trim0 trim0 pmos_lvt nfin=4
Nc1 trim1 refm trim1 trim1 pmos_lvt nfin=8
Nc2 trim2 refm trim2 trim2 pmos_lvt nfin=16
Nc3 trim3 refm trim3 trim3 pmos_lvt nfin=32

* fb_dtc delay, a copy of the ref path
* The held-on gate stands for the trim bank near the middle code, so that code samples
* near zero phase at every corner. 62 fins rather than 32 because the flip-flop still
* counts a d edge that comes just after ck as early.
Nfd1_p fbb fb_dtc vdd vdd pmos_lvt nfin=1
Nfd1_n fbb fb_dtc vss vss nmos_lvt nfin=1
Nfd2_p fbm fbb vdd vdd pmos_lvt nfin=1
Nfd2_n fbm fbb vss vss nmos_lvt nfin=1
Ncf vdd fbm vdd vdd pmos_lvt nfin=62
Nfd3_p fbc fbm vdd vdd pmos_lvt nfin=1
Nfd3_n fbc fbm vss vss nmos_lvt nfin=1
* 1 fin: d drives two fins
Nfd4_p d fbc vdd vdd pmos_lvt nfin=1
Nfd4_n d fbc vss vss nmos_lvt nfin=1

* sampling flip-flop, true single-phase clock, y is d sampled and f its inverse
Na a d vdd vdd pmos_lvt nfin=1
Nb x ck a vdd pmos_lvt nfin=1
Nc x d vss vss nmos_lvt nfin=1
Nd y ck vdd vdd pmos_lvt nfin=1
* 2 fins: y must discharge against its latch's pull-up
Ne y x b vss nmos_lvt nfin=2
Nf b ck vss vss nmos_lvt nfin=2
* 2 fins: the output stage overrides the output keeper
Ng f y2 vdd vdd pmos_lvt nfin=2
Nh f y2 c vss nmos_lvt nfin=2
Ni c ck vss vss nmos_lvt nfin=2

* latch on y while ck is high
* An fb_dtc edge just after ck stops y's discharge halfway, and nothing in the flip-flop
* finishes it. The latch takes y to a rail well inside 2 ns. y is precharged every cycle,
* so the decision does not depend on the one before.
Nyb_p yb y vdd vdd pmos_lvt nfin=1
Nyb_n yb y vss vss nmos_lvt nfin=1
* two PMOS in series: weaker than the discharge path
Nyk1_p yk1 yb vdd vdd pmos_lvt nfin=1
Nyk2_p y yb yk1 vdd pmos_lvt nfin=1
* the pull-down waits for ck, so it never fights the precharge
Nyk1_n y yb yk2 vss nmos_lvt nfin=1
Nyk2_n yk2 ck vss vss nmos_lvt nfin=1

* buffered copy of y for the output stage
* f's edge kicks back through the gates it is driven by. On y itself that kick favoured
* the previous decision by up to 2 ps.
Ny2_p y2 yb vdd vdd pmos_lvt nfin=1
Ny2_n y2 yb vss vss nmos_lvt nfin=1

* static output with keeper
* f floats while ck is low, so the keeper holds it until the next edge.
Nq_p early f vdd vdd pmos_lvt nfin=1
Nq_n early f vss vss nmos_lvt nfin=1
* two in series on each side: a weak keeper
Nk1_p k1 early vdd vdd pmos_lvt nfin=1
Nk2_p f early k1 vdd pmos_lvt nfin=1
Nk1_n f early k2 vss nmos_lvt nfin=1
Nk2_n k2 early vss vss nmos_lvt nfin=1

* wire load
Cw_refb refb vss {cwire}
Cw_refm refm vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fbm fbm vss {cwire}
Cw_fbc fbc vss {cwire}
Cw_d d vss {cwire}
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_f f vss {cwire}
Cw_c c vss {cwire}
Cw_yb yb vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_yk1 yk1 vss {cwire}
Cw_yk2 yk2 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
.ends bbpd
