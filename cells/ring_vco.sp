* Ring oscillator
.subckt ring_vco vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd vss

* two three-inverter rings, p side and n side
* Every device and capacitor is five times the first ring's, which keeps the bands and gain and
* cuts the ring's phase noise by 7 dB, for five times its power (2.5 mW at 5 GHz at tt).
* 60 fins: band 0 runs at 8.0 to 9.0 GHz over the window at tt
Npa0 a1 outp vdd vdd pmos_lvt nfin=60
Nna0 a1 outp vgnd vss nmos_lvt nfin=60
Npa1 a2 a1 vdd vdd pmos_lvt nfin=60
Nna1 a2 a1 vgnd vss nmos_lvt nfin=60
Npa2 outp a2 vdd vdd pmos_lvt nfin=60
Nna2 outp a2 vgnd vss nmos_lvt nfin=60
Npb0 b1 outn vdd vdd pmos_lvt nfin=60
Nnb0 b1 outn vgnd vss nmos_lvt nfin=60
Npb1 b2 b1 vdd vdd pmos_lvt nfin=60
Nnb1 b2 b1 vgnd vss nmos_lvt nfin=60
Npb2 outn b2 vdd vdd pmos_lvt nfin=60
Nnb2 outn b2 vgnd vss nmos_lvt nfin=60

* cross-coupled inverters hold the two rings in antiphase
* 90 fins: stronger than the ring stage, so the pair cannot fall into common mode
Nxpoutp outn outp vdl vdd pmos_lvt nfin=90
Nxnoutp outn outp vss vss nmos_lvt nfin=90
Nxpoutn outp outn vdl vdd pmos_lvt nfin=90
Nxnoutn outp outn vss vss nmos_lvt nfin=90
Nxpa1 b1 a1 vdl vdd pmos_lvt nfin=90
Nxna1 b1 a1 vss vss nmos_lvt nfin=90
Nxpb1 a1 b1 vdl vdd pmos_lvt nfin=90
Nxnb1 a1 b1 vss vss nmos_lvt nfin=90
Nxpa2 b2 a2 vdl vdd pmos_lvt nfin=90
Nxna2 b2 a2 vss vss nmos_lvt nfin=90
Nxpb2 a2 b2 vdl vdd pmos_lvt nfin=90
Nxnb2 a2 b2 vss vss nmos_lvt nfin=90

* latch supply, weakened as vctrl rises
* 60 fins always on: the latch keeps a floor of strength at the window top
Nhon vdl vss vdd vdd pmos_lvt nfin=60
* 340 fins on vctrl: under half the span, most of it in the upper half of the window
* Against 300 on the five-times floor of 40, the latch's part holds the local gain within 4.4%
* at ff_cold and the largest span at 15.6%, where 400 gave 5.8% and 16.2%.
Nhctl vdl vctrl vdd vdd pmos_lvt nfin=340
* 1p: holds vdl still within a cycle
Cdl vdl vss {1000f*cscale}

* ring foot, starved lightly by vctrl
* 240 fins always on: sets the band's frequency at the window bottom
Non vgnd vdd vss vss nmos_lvt nfin=240
* 720 fins on vctrl: the rest of the span, most of it in the lower half of the window
* The foot's gain falls and the latch's gain rises across the window, so their sum holds
* Kvco flat. Resize both together.
Nctl vgnd vctrl vss vss nmos_lvt nfin=720
* 1p: holds vgnd still within a cycle
Cdec vgnd vss {1000f*cscale}

* band bank on the inner nodes, binary weighted
* Each capacitor is five times a step sized up from 2^k x 0.65 fF, so that the switched step
* stays binary against the wire load and drain capacitance left on its switch node when off.
* Switch fins double with the bit from 5, which holds every bit's RC near 4 ps. A slower switch hides
* part of its capacitor at the fast end of the window, so bands widen and can step backwards.
Ca1_0 a1 sa1_0 {3.953f*cscale}
Nsa1_0 sa1_0 band0 vss vss nmos_lvt nfin=5
Ca1_1 a1 sa1_1 {7.309f*cscale}
Nsa1_1 sa1_1 band1 vss vss nmos_lvt nfin=10
Ca1_2 a1 sa1_2 {13.9505f*cscale}
Nsa1_2 sa1_2 band2 vss vss nmos_lvt nfin=20
Ca1_3 a1 sa1_3 {27.186f*cscale}
Nsa1_3 sa1_3 band3 vss vss nmos_lvt nfin=40
Ca1_4 a1 sa1_4 {53.629f*cscale}
Nsa1_4 sa1_4 band4 vss vss nmos_lvt nfin=80
Ca1_5 a1 sa1_5 {106.5f*cscale}
Nsa1_5 sa1_5 band5 vss vss nmos_lvt nfin=160
Ca1_6 a1 sa1_6 {212.234f*cscale}
Nsa1_6 sa1_6 band6 vss vss nmos_lvt nfin=320
Ca2_0 a2 sa2_0 {3.953f*cscale}
Nsa2_0 sa2_0 band0 vss vss nmos_lvt nfin=5
Ca2_1 a2 sa2_1 {7.309f*cscale}
Nsa2_1 sa2_1 band1 vss vss nmos_lvt nfin=10
Ca2_2 a2 sa2_2 {13.9505f*cscale}
Nsa2_2 sa2_2 band2 vss vss nmos_lvt nfin=20
Ca2_3 a2 sa2_3 {27.186f*cscale}
Nsa2_3 sa2_3 band3 vss vss nmos_lvt nfin=40
Ca2_4 a2 sa2_4 {53.629f*cscale}
Nsa2_4 sa2_4 band4 vss vss nmos_lvt nfin=80
Ca2_5 a2 sa2_5 {106.5f*cscale}
Nsa2_5 sa2_5 band5 vss vss nmos_lvt nfin=160
Ca2_6 a2 sa2_6 {212.234f*cscale}
Nsa2_6 sa2_6 band6 vss vss nmos_lvt nfin=320
Cb1_0 b1 sb1_0 {3.953f*cscale}
Nsb1_0 sb1_0 band0 vss vss nmos_lvt nfin=5
Cb1_1 b1 sb1_1 {7.309f*cscale}
Nsb1_1 sb1_1 band1 vss vss nmos_lvt nfin=10
Cb1_2 b1 sb1_2 {13.9505f*cscale}
Nsb1_2 sb1_2 band2 vss vss nmos_lvt nfin=20
Cb1_3 b1 sb1_3 {27.186f*cscale}
Nsb1_3 sb1_3 band3 vss vss nmos_lvt nfin=40
Cb1_4 b1 sb1_4 {53.629f*cscale}
Nsb1_4 sb1_4 band4 vss vss nmos_lvt nfin=80
Cb1_5 b1 sb1_5 {106.5f*cscale}
Nsb1_5 sb1_5 band5 vss vss nmos_lvt nfin=160
Cb1_6 b1 sb1_6 {212.234f*cscale}
Nsb1_6 sb1_6 band6 vss vss nmos_lvt nfin=320
Cb2_0 b2 sb2_0 {3.953f*cscale}
Nsb2_0 sb2_0 band0 vss vss nmos_lvt nfin=5
Cb2_1 b2 sb2_1 {7.309f*cscale}
Nsb2_1 sb2_1 band1 vss vss nmos_lvt nfin=10
Cb2_2 b2 sb2_2 {13.9505f*cscale}
Nsb2_2 sb2_2 band2 vss vss nmos_lvt nfin=20
Cb2_3 b2 sb2_3 {27.186f*cscale}
Nsb2_3 sb2_3 band3 vss vss nmos_lvt nfin=40
Cb2_4 b2 sb2_4 {53.629f*cscale}
Nsb2_4 sb2_4 band4 vss vss nmos_lvt nfin=80
Cb2_5 b2 sb2_5 {106.5f*cscale}
Nsb2_5 sb2_5 band5 vss vss nmos_lvt nfin=160
Cb2_6 b2 sb2_6 {212.234f*cscale}
Nsb2_6 sb2_6 band6 vss vss nmos_lvt nfin=320

* fixed load on every ring node
* 25f: sets the top band near 9 GHz at tt and matches the outputs' load to the inner nodes
Cfix_a1 a1 vss {25f*cscale}
Cfix_a2 a2 vss {25f*cscale}
Cfix_outp outp vss {25f*cscale}
Cfix_b1 b1 vss {25f*cscale}
Cfix_b2 b2 vss {25f*cscale}
Cfix_outn outn vss {25f*cscale}

* wire load
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_vdl vdl vss {cwire}
Cw_vgnd vgnd vss {cwire}
Cw_sa1_0 sa1_0 vss {cwire}
Cw_sa1_1 sa1_1 vss {cwire}
Cw_sa1_2 sa1_2 vss {cwire}
Cw_sa1_3 sa1_3 vss {cwire}
Cw_sa1_4 sa1_4 vss {cwire}
Cw_sa1_5 sa1_5 vss {cwire}
Cw_sa1_6 sa1_6 vss {cwire}
Cw_sa2_0 sa2_0 vss {cwire}
Cw_sa2_1 sa2_1 vss {cwire}
Cw_sa2_2 sa2_2 vss {cwire}
Cw_sa2_3 sa2_3 vss {cwire}
Cw_sa2_4 sa2_4 vss {cwire}
Cw_sa2_5 sa2_5 vss {cwire}
Cw_sa2_6 sa2_6 vss {cwire}
Cw_sb1_0 sb1_0 vss {cwire}
Cw_sb1_1 sb1_1 vss {cwire}
Cw_sb1_2 sb1_2 vss {cwire}
Cw_sb1_3 sb1_3 vss {cwire}
Cw_sb1_4 sb1_4 vss {cwire}
Cw_sb1_5 sb1_5 vss {cwire}
Cw_sb1_6 sb1_6 vss {cwire}
Cw_sb2_0 sb2_0 vss {cwire}
Cw_sb2_1 sb2_1 vss {cwire}
Cw_sb2_2 sb2_2 vss {cwire}
Cw_sb2_3 sb2_3 vss {cwire}
Cw_sb2_4 sb2_4 vss {cwire}
Cw_sb2_5 sb2_5 vss {cwire}
Cw_sb2_6 sb2_6 vss {cwire}
.ends ring_vco
