* Whole loop from the preset
.include corner.sp

* pll_core with cal_counter cut down to its clock gate
* The bit stages only load the gated clock, which cnt_en holds still, so they are left out to
* save run time. So are the converter's code register (the code is held at the core's inputs)
* and the detector behind its two input gates, whose output the integer mode does not read.
* This copy is the one that lock.py builds from cells/pll_core.sp, cells/cal_counter.sp and
* cells/bbpd.sp at every corner (python3 benches/lock.py --core-netlist prints it), and the
* bench stops if the two differ.
.subckt cal_counter_gate clk cnt_en clear vdd vss
Ng1 cnt_en_b cnt_en vdd vdd pmos_lvt nfin=1
Ng2 cnt_en_b cnt_en vss vss nmos_lvt nfin=1
Ng3 g1 clk vdd vdd pmos_lvt nfin=2
Ng4 g2 clear g1 vdd pmos_lvt nfin=2
Ng5 gclkb cnt_en_b g2 vdd pmos_lvt nfin=2
Ng6 gclkb cnt_en_b vss vss nmos_lvt nfin=1
Ng7 gclkb clear vss vss nmos_lvt nfin=1
Ng8 gclkb clk vss vss nmos_lvt nfin=1
Ng9 gclk gclkb vdd vdd pmos_lvt nfin=1
Ng10 gclk gclkb vss vss nmos_lvt nfin=1
Cw_cnt_en_b cnt_en_b vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_gclkb gclkb vss {cwire}
Cw_gclk gclk vss {cwire}
.ends cal_counter_gate

.subckt bbpd_inputs ref fb_dtc vdd vss
Nrd1_p refb ref vdd vdd pmos_lvt nfin=1
Nrd1_n refb ref vss vss nmos_lvt nfin=1
Nfd1_p fbb fb_dtc vdd vdd pmos_lvt nfin=1
Nfd1_n fbb fb_dtc vss vss nmos_lvt nfin=1
Cw_refb refb vss {cwire}
Cw_fbb fbb vss {cwire}
.ends bbpd_inputs

.subckt pll_core_lock ref en pfd_en band6 band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m3 m2 m1 m0 carry preset vsel1 vsel0 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dsel btrim3 btrim2 btrim1 btrim0 early cnt_en clear fb clk_adc vdd vss
xbias en vsel1 vsel0 nbias vset vdd vss bias
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd vss cp
xfilter vctrl vc1 vss loop_filter
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd vss ring_vco
xbuffer outp clk_adc vdd vss out_buffer
xdummy outn clk_dummy vdd vss out_buffer
xdiv2 outp outn qp qn vdd vss div2_cml
xlevel qp qn half vdd vss cml2cmos
xdivn half m3 m2 m1 m0 carry preset fbn vdd vss divn
xdtc fbn half dsel dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 fb vdd vss dtc_core
xbbpd ref fb vdd vss bbpd_inputs
xcounter half cnt_en clear vdd vss cal_counter_gate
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
.ends pll_core_lock

* supply and reference
* lock.py holds vref_source and vpfd_en at 0 for the open-loop run
vdd vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 4.56824e-09 20p 20p 1.98e-09 4e-09)
* reference through a 100 ohm source
rref ref_source ref 100

* band 18, trim 10 and M = 10 (N = 20)
v_band6 band6 0 0.0
v_band5 band5 0 0.0
v_band4 band4 0 0.7
v_band3 band3 0 0.0
v_band2 band2 0 0.0
v_band1 band1 0 0.7
v_band0 band0 0 0.0
v_trim4 trim4 0 0.0
v_trim3 trim3 0 0.7
v_trim2 trim2 0 0.0
v_trim1 trim1 0 0.7
v_trim0 trim0 0 0.0
v_m3 m3 0 0.7
v_m2 m2 0 0.0
v_m1 m1 0 0.7
v_m0 m0 0 0.0

* integer mode: no carry, the converter at code 32 through sel 0, detector trim 8
vcarry carry 0 0
vdcode9 dcode9 0 0
vdcode8 dcode8 0 0
vdcode7 dcode7 0 0
vdcode6 dcode6 0 0
vdcode5 dcode5 0 {vdd}
vdcode4 dcode4 0 0
vdcode3 dcode3 0 0
vdcode2 dcode2 0 0
vdcode1 dcode1 0 0
vdcode0 dcode0 0 0
vdsel dsel 0 0
vbtrim3 btrim3 0 {vdd}
vbtrim2 btrim2 0 0
vbtrim1 btrim1 0 0
vbtrim0 btrim0 0 0

* preset path, bias select and counter off
vpreset preset 0 0
vvsel1 vsel1 0 0
vvsel0 vsel0 0 0
vcnt cnt_en 0 0
vclear clear 0 0

* bias on from the start, the loop closed by pfd_en
vbias_en bias_en 0 {vdd}
vpfd_en pfd_en 0 pwl(0 0 4.07824e-09 0 4.09824e-09 {vdd})

* core and loads
xcore ref bias_en pfd_en band6 band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m3 m2 m1 m0 carry preset vsel1 vsel0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dsel btrim3 btrim2 btrim1 btrim0 early
+ cnt_en clear fb clk_adc vdd 0 pll_core_lock
cearly early 0 {cwire}
cload clk_adc 0 {20f*cscale}
cw1 ref 0 {cwire}
cw2 clk_adc 0 {cwire}

* start state
* The whole core's operating point fails at ss_hot and ff_cold, so the run starts from uic.
* The bias and pump start at their own operating point (lock_bias.sp at this trim and vctrl),
* the PFD idle, the supply and static controls at their levels, the ring's vdl and vgnd and the
* chain's qp, qn, gp and gn at their running means from model_ring, and vctrl and vc1 offset by
* the start-up kick, so that both stand at the preset 0.3 ns into the run.
* The converter's ramp source starts at its own operating point (dtc_reference_op.sp),
* because its gate filter would take milliseconds.
.ic v(xcore.nbias)=0.380371 v(xcore.vset)=0.35 v(xcore.xbias.ampdiode)=0.397423 v(xcore.xbias.amptail)=0.185832 v(xcore.xbias.cpx)=0.652697 v(xcore.xbias.diox)=0.0665884 v(xcore.xbias.dioy)=0.0178378 v(xcore.xbias.lowx)=0.252 v(xcore.xbias.midx)=0.699999 v(xcore.xbias.ntail)=0.329799 v(xcore.xbias.pgate)=0.359147 v(xcore.xbias.selmid)=0.699998 v(xcore.xbias.selmidb)=9.48867e-07 v(xcore.xbias.sense)=0.446118 v(xcore.xbias.tailx)=0.00987329 v(xcore.xbias.tap36)=0.252 v(xcore.xbias.tap50)=0.35 v(xcore.xbias.tap64)=0.448 v(xcore.xbias.vix)=0.65408 v(xcore.xbias.vsel1b)=0.699999 v(xcore.xcp.adiode)=0.235579 v(xcore.xcp.atail)=0.505567 v(xcore.xcp.atailx)=0.667069 v(xcore.xcp.dac0)=0.35249 v(xcore.xcp.dac0x)=0.368101 v(xcore.xcp.dac1)=0.0179263 v(xcore.xcp.dac1x)=0.0670398 v(xcore.xcp.dac2)=0.352502 v(xcore.xcp.dac2x)=0.36813 v(xcore.xcp.dac3)=0.0179264 v(xcore.xcp.dac3x)=0.0670398 v(xcore.xcp.dac4)=0.352502 v(xcore.xcp.dac4x)=0.368131 v(xcore.xcp.dnsrc)=0.277491 v(xcore.xcp.dnx)=0.0282358 v(xcore.xcp.dump)=0.306315 v(xcore.xcp.ndn)=0.274992 v(xcore.xcp.pbias)=0.412643 v(xcore.xcp.pdx)=0.665382 v(xcore.xcp.presetb)=0.699999 v(xcore.xcp.rep)=0.313336 v(xcore.xcp.repns)=0.273258 v(xcore.xcp.repnx)=0.0281908 v(xcore.xcp.repps)=0.400927 v(xcore.xcp.reppx)=0.665193 v(xcore.xcp.upsrc)=0.397474 v(xcore.xcp.upx)=0.665137 v(xcore.up)=0 v(xcore.upb)=0.7 v(xcore.dn)=0 v(xcore.dnb)=0.7 v(xcore.xring.vdl)=0.663813 v(xcore.xring.vgnd)=0.0244752 v(xcore.qp)=0.481297 v(xcore.qn)=0.481269 v(xcore.xlevel.gp)=0.330178 v(xcore.xlevel.gn)=0.330268 v(vdd)=0.7 v(bias_en)=0.7 v(band6)=0.0 v(band5)=0.0 v(band4)=0.7 v(band3)=0.0 v(band2)=0.0 v(band1)=0.7 v(band0)=0.0 v(trim0)=0.0 v(trim1)=0.7 v(trim2)=0.0 v(trim3)=0.7 v(trim4)=0.0 v(m3)=0.7 v(m2)=0.0 v(m1)=0.7 v(m0)=0.0 v(xcore.vctrl)=0.297421 v(xcore.vc1)=0.310731 v(xcore.outp)=0 v(xcore.outn)=0.7 v(xcore.xdtc.xsource.gate)=0.451272 v(xcore.xdtc.xsource.servo)=0.451547 v(xcore.xdtc.xsource.trip)=0.446841 v(xcore.xdtc.xsource.trip_b)=0.449623 v(xcore.xdtc.xsource.rtail)=0.354883 v(xcore.xdtc.xsource.rsteer)=0.205749 v(xcore.xdtc.xsource.rp1)=0.658269 v(xcore.xdtc.xsource.rp2)=0.683678 v(xcore.xdtc.xsource.rd1)=0.105787 v(xcore.xdtc.xsource.rd2)=0.0457712 v(xcore.xdtc.xsource.am1)=0.107014 v(xcore.xdtc.xsource.am2)=0.0463402

* analysis
* Three reference cycles after the first edge, where the lock bench runs until settled. The step is
* capped by corner, because ASAP7 stops on a NaN above it.
.options method=trap
.tran 1p 1.7e-08 0 2.5e-12 uic
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xcore.outp) v(xcore.half) v(xcore.vctrl) v(xcore.up) v(xcore.dn)
run
wrdata lock_core.dat v(ref) v(fb) v(xcore.outp) v(xcore.half) v(xcore.vctrl) v(xcore.up) v(xcore.dn)
echo RUN_COMPLETE
.endc
.end
