* Ring oscillator
.subckt ring_vco vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd vss

* two three-inverter rings, p side and n side
* 12 fins: band 0 runs at 7.5 to 8.5 GHz over the window at tt
Npa0 a1 outp vdd vdd pmos_lvt nfin=12
Nna0 a1 outp vgnd vss nmos_lvt nfin=12
Npa1 a2 a1 vdd vdd pmos_lvt nfin=12
Nna1 a2 a1 vgnd vss nmos_lvt nfin=12
Npa2 outp a2 vdd vdd pmos_lvt nfin=12
Nna2 outp a2 vgnd vss nmos_lvt nfin=12
Npb0 b1 outn vdd vdd pmos_lvt nfin=12
Nnb0 b1 outn vgnd vss nmos_lvt nfin=12
Npb1 b2 b1 vdd vdd pmos_lvt nfin=12
Nnb1 b2 b1 vgnd vss nmos_lvt nfin=12
Npb2 outn b2 vdd vdd pmos_lvt nfin=12
Nnb2 outn b2 vgnd vss nmos_lvt nfin=12

* cross-coupled inverters hold the two rings in antiphase
* 18 fins: stronger than the ring stage, so the pair cannot fall into common mode
Nxpoutp outn outp vdl vdd pmos_lvt nfin=18
Nxnoutp outn outp vss vss nmos_lvt nfin=18
Nxpoutn outp outn vdl vdd pmos_lvt nfin=18
Nxnoutn outp outn vss vss nmos_lvt nfin=18
Nxpa1 b1 a1 vdl vdd pmos_lvt nfin=18
Nxna1 b1 a1 vss vss nmos_lvt nfin=18
Nxpb1 a1 b1 vdl vdd pmos_lvt nfin=18
Nxnb1 a1 b1 vss vss nmos_lvt nfin=18
Nxpa2 b2 a2 vdl vdd pmos_lvt nfin=18
Nxna2 b2 a2 vss vss nmos_lvt nfin=18
Nxpb2 a2 b2 vdl vdd pmos_lvt nfin=18
Nxnb2 a2 b2 vss vss nmos_lvt nfin=18

* latch supply, weakened as vctrl rises
* 8 fins always on: the latch keeps a floor of strength at the window top
Nhon vdl vss vdd vdd pmos_lvt nfin=8
* 60 fins on vctrl: under half the span, most of it in the upper half of the window
Nhctl vdl vctrl vdd vdd pmos_lvt nfin=60
* 200f: holds vdl still within a cycle
Cdl vdl vss {200f*cscale}

* ring foot, starved lightly by vctrl
* 48 fins always on: sets the band's frequency at the window bottom
Non vgnd vdd vss vss nmos_lvt nfin=48
* 144 fins on vctrl: the rest of the span, most of it in the lower half of the window
* The foot's gain falls and the latch's gain rises across the window, so their sum holds
* Kvco flat. Resize both together.
Nctl vgnd vctrl vss vss nmos_lvt nfin=144
* 200f: holds vgnd still within a cycle
Cdec vgnd vss {200f*cscale}

* band bank on the inner nodes, binary weighted
* Each capacitor is sized up from 2^k x 0.65 fF so that its switched step stays binary against
* the wire load and drain capacitance left on its switch node when off.
* Switch fins double with the bit, which holds every bit's RC near 4 ps. A slower switch hides
* part of its capacitor at the fast end of the window, so bands widen and can step backwards.
Ca1_0 a1 sa1_0 {0.7906f*cscale}
Nsa1_0 sa1_0 band0 vss vss nmos_lvt nfin=1
Ca1_1 a1 sa1_1 {1.4618f*cscale}
Nsa1_1 sa1_1 band1 vss vss nmos_lvt nfin=2
Ca1_2 a1 sa1_2 {2.7901f*cscale}
Nsa1_2 sa1_2 band2 vss vss nmos_lvt nfin=4
Ca1_3 a1 sa1_3 {5.4372f*cscale}
Nsa1_3 sa1_3 band3 vss vss nmos_lvt nfin=8
Ca1_4 a1 sa1_4 {10.7258f*cscale}
Nsa1_4 sa1_4 band4 vss vss nmos_lvt nfin=16
Ca1_5 a1 sa1_5 {21.3000f*cscale}
Nsa1_5 sa1_5 band5 vss vss nmos_lvt nfin=32
Ca1_6 a1 sa1_6 {42.4468f*cscale}
Nsa1_6 sa1_6 band6 vss vss nmos_lvt nfin=64
Ca2_0 a2 sa2_0 {0.7906f*cscale}
Nsa2_0 sa2_0 band0 vss vss nmos_lvt nfin=1
Ca2_1 a2 sa2_1 {1.4618f*cscale}
Nsa2_1 sa2_1 band1 vss vss nmos_lvt nfin=2
Ca2_2 a2 sa2_2 {2.7901f*cscale}
Nsa2_2 sa2_2 band2 vss vss nmos_lvt nfin=4
Ca2_3 a2 sa2_3 {5.4372f*cscale}
Nsa2_3 sa2_3 band3 vss vss nmos_lvt nfin=8
Ca2_4 a2 sa2_4 {10.7258f*cscale}
Nsa2_4 sa2_4 band4 vss vss nmos_lvt nfin=16
Ca2_5 a2 sa2_5 {21.3000f*cscale}
Nsa2_5 sa2_5 band5 vss vss nmos_lvt nfin=32
Ca2_6 a2 sa2_6 {42.4468f*cscale}
Nsa2_6 sa2_6 band6 vss vss nmos_lvt nfin=64
Cb1_0 b1 sb1_0 {0.7906f*cscale}
Nsb1_0 sb1_0 band0 vss vss nmos_lvt nfin=1
Cb1_1 b1 sb1_1 {1.4618f*cscale}
Nsb1_1 sb1_1 band1 vss vss nmos_lvt nfin=2
Cb1_2 b1 sb1_2 {2.7901f*cscale}
Nsb1_2 sb1_2 band2 vss vss nmos_lvt nfin=4
Cb1_3 b1 sb1_3 {5.4372f*cscale}
Nsb1_3 sb1_3 band3 vss vss nmos_lvt nfin=8
Cb1_4 b1 sb1_4 {10.7258f*cscale}
Nsb1_4 sb1_4 band4 vss vss nmos_lvt nfin=16
Cb1_5 b1 sb1_5 {21.3000f*cscale}
Nsb1_5 sb1_5 band5 vss vss nmos_lvt nfin=32
Cb1_6 b1 sb1_6 {42.4468f*cscale}
Nsb1_6 sb1_6 band6 vss vss nmos_lvt nfin=64
Cb2_0 b2 sb2_0 {0.7906f*cscale}
Nsb2_0 sb2_0 band0 vss vss nmos_lvt nfin=1
Cb2_1 b2 sb2_1 {1.4618f*cscale}
Nsb2_1 sb2_1 band1 vss vss nmos_lvt nfin=2
Cb2_2 b2 sb2_2 {2.7901f*cscale}
Nsb2_2 sb2_2 band2 vss vss nmos_lvt nfin=4
Cb2_3 b2 sb2_3 {5.4372f*cscale}
Nsb2_3 sb2_3 band3 vss vss nmos_lvt nfin=8
Cb2_4 b2 sb2_4 {10.7258f*cscale}
Nsb2_4 sb2_4 band4 vss vss nmos_lvt nfin=16
Cb2_5 b2 sb2_5 {21.3000f*cscale}
Nsb2_5 sb2_5 band5 vss vss nmos_lvt nfin=32
Cb2_6 b2 sb2_6 {42.4468f*cscale}
Nsb2_6 sb2_6 band6 vss vss nmos_lvt nfin=64

* fixed load on every ring node
* 5f: sets the top band near 8.5 GHz at tt and matches the outputs' load to the inner nodes
Cfix_a1 a1 vss {5f*cscale}
Cfix_a2 a2 vss {5f*cscale}
Cfix_outp outp vss {5f*cscale}
Cfix_b1 b1 vss {5f*cscale}
Cfix_b2 b2 vss {5f*cscale}
Cfix_outn outn vss {5f*cscale}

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
