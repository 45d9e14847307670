* PLL analog core
.subckt pll_core ref en pfd_en band6 band5 band4 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 m3 m2 m1 m0 carry preset vsel1 vsel0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dsel
+ btrim3 btrim2 btrim1 btrim0 early cnt_en clear count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 fb clk_adc vdd vss

* bias and pump
xbias en vsel1 vsel0 nbias vset vdd vss bias
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd vss cp
xfilter vctrl vc1 vss loop_filter

* oscillator and output
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd vss ring_vco
xbuffer outp clk_adc vdd vss out_buffer
* dummy keeps outn loaded like outp
xdummy outn clk_dummy vdd vss out_buffer

* feedback divider, converter, detector and counter
xdiv2 outp outn qp qn vdd vss div2_cml
xlevel qp qn half vdd vss cml2cmos
xdivn half m3 m2 m1 m0 carry preset fbn vdd vss divn
xdtc fbn half dsel dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ fb preset fb vdd vss dtc
xbbpd ref fb btrim3 btrim2 btrim1 btrim0 early vdd vss bbpd
xcounter half cnt_en clear count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 vdd vss cal_counter

* wire load on the nets joined here
cw1 nbias vss {cwire}
cw2 vset vss {cwire}
cw3 up vss {cwire}
cw4 upb vss {cwire}
cw5 dn vss {cwire}
cw6 dnb vss {cwire}
cw7 vc1 vss {cwire}
cw8 vctrl vss {cwire}
cw9 outp vss {cwire}
cw10 outn vss {cwire}
cw11 clk_dummy vss {cwire}
cw12 qp vss {cwire}
cw13 qn vss {cwire}
cw14 half vss {cwire}
cw15 fb vss {cwire}
cw16 fbn vss {cwire}
cw17 early vss {cwire}
.ends pll_core
