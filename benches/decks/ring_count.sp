* Ring oscillator driving the feedback divider and the calibration counter
.include corner.sp

* band 0 at the top of the window, N = 10, times as run at tt
.param level=0.64
.param band=0
.param ratio=10
.param release=3.52574e-10
.param gate_start=5.87623e-10
.param gate_stop=2.46802e-09
.param tstop=4.46594e-09
.param tstep=2.35e-12

* band code and divide ratio bits
.param code_bit6={floor(band/64)-2*floor(band/128)}
.param code_bit5={floor(band/32)-2*floor(band/64)}
.param code_bit4={floor(band/16)-2*floor(band/32)}
.param code_bit3={floor(band/8)-2*floor(band/16)}
.param code_bit2={floor(band/4)-2*floor(band/8)}
.param code_bit1={floor(band/2)-2*floor(band/4)}
.param code_bit0={band-2*floor(band/2)}
.param divide={floor(ratio/2)}
.param m_bit3={floor(divide/8)-2*floor(divide/16)}
.param m_bit2={floor(divide/4)-2*floor(divide/8)}
.param m_bit1={floor(divide/2)-2*floor(divide/4)}
.param m_bit0={divide-2*floor(divide/2)}

* supplies
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}

* control, band code and ratio, each bit through 1 kohm
vctrl vctrl 0 {level*vdd}
vband6 band6_src 0 pwl(0 {code_bit6*vdd} {tstop} {code_bit6*vdd})
rband6 band6_src band6 1000
vband5 band5_src 0 pwl(0 {code_bit5*vdd} {tstop} {code_bit5*vdd})
rband5 band5_src band5 1000
vband4 band4_src 0 pwl(0 {code_bit4*vdd} {tstop} {code_bit4*vdd})
rband4 band4_src band4 1000
vband3 band3_src 0 pwl(0 {code_bit3*vdd} {tstop} {code_bit3*vdd})
rband3 band3_src band3 1000
vband2 band2_src 0 pwl(0 {code_bit2*vdd} {tstop} {code_bit2*vdd})
rband2 band2_src band2 1000
vband1 band1_src 0 pwl(0 {code_bit1*vdd} {tstop} {code_bit1*vdd})
rband1 band1_src band1 1000
vband0 band0_src 0 pwl(0 {code_bit0*vdd} {tstop} {code_bit0*vdd})
rband0 band0_src band0 1000
vm3 m3_src 0 pwl(0 {m_bit3*vdd} {tstop} {m_bit3*vdd})
rm3 m3_src m3 1000
vm2 m2_src 0 pwl(0 {m_bit2*vdd} {tstop} {m_bit2*vdd})
rm2 m2_src m2 1000
vm1 m1_src 0 pwl(0 {m_bit1*vdd} {tstop} {m_bit1*vdd})
rm1 m1_src m1 1000
vm0 m0_src 0 pwl(0 {m_bit0*vdd} {tstop} {m_bit0*vdd})
rm0 m0_src m0 1000

* divider preset released after three ring cycles
vpreset preset_src 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0 {tstop} 0)
rpreset preset_src preset 1000
xdivn half m3 m2 m1 m0 0 preset fb vdd_load 0 divn
cw8 fb 0 {cwire}

* counter cleared until the release and gated for 8 ring cycles
vclear clear_src 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0 {tstop} 0)
rclear clear_src clear 1000
vcnt_en cnt_en_src 0 pwl(0 0 {gate_start} 0 {gate_start+20p} {vdd} {gate_stop} {vdd} {gate_stop+20p} 0 {tstop} 0)
rcnt_en cnt_en_src cnt_en 1000
xcounter half cnt_en clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_load 0 cal_counter

* ring with its loads as in pll_core
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd_ring 0 ring_vco
xbuffer outp clk_adc vdd_load 0 out_buffer
xdummy outn clk_dummy vdd_load 0 out_buffer
cload clk_adc 0 {20f*cscale}
xdiv2 outp outn qp qn vdd_load 0 div2_cml
xlevel qp qn half vdd_load 0 cml2cmos
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 clk_dummy 0 {cwire}
cw4 qp 0 {cwire}
cw5 qn 0 {cwire}
cw6 half 0 {cwire}
cw7 clk_adc 0 {cwire}

* transient from zero, because the operating point of the whole chain meets a NaN
.ic v(outp)=0 v(outn)={vdd}
.options method=trap
.tran 1p {tstop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_count.dat v(outp) v(half) v(fb) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
echo RUN_COMPLETE
.endc
.end
