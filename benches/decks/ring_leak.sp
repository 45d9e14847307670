* Ring oscillator vctrl leakage at its operating point
.include corner.sp

* band 64 at mid window
.param level=0.5
.param band=64

* band code bits
.param code_bit6={floor(band/64)-2*floor(band/128)}
.param code_bit5={floor(band/32)-2*floor(band/64)}
.param code_bit4={floor(band/16)-2*floor(band/32)}
.param code_bit3={floor(band/8)-2*floor(band/16)}
.param code_bit2={floor(band/4)-2*floor(band/8)}
.param code_bit1={floor(band/2)-2*floor(band/4)}
.param code_bit0={band-2*floor(band/2)}

* supplies
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}

* control and band code, each bit through 1 kohm
vctrl vctrl 0 {level*vdd}
vband6 band6_src 0 pwl(0 {code_bit6*vdd} 1n {code_bit6*vdd})
rband6 band6_src band6 1000
vband5 band5_src 0 pwl(0 {code_bit5*vdd} 1n {code_bit5*vdd})
rband5 band5_src band5 1000
vband4 band4_src 0 pwl(0 {code_bit4*vdd} 1n {code_bit4*vdd})
rband4 band4_src band4 1000
vband3 band3_src 0 pwl(0 {code_bit3*vdd} 1n {code_bit3*vdd})
rband3 band3_src band3 1000
vband2 band2_src 0 pwl(0 {code_bit2*vdd} 1n {code_bit2*vdd})
rband2 band2_src band2 1000
vband1 band1_src 0 pwl(0 {code_bit1*vdd} 1n {code_bit1*vdd})
rband1 band1_src band1 1000
vband0 band0_src 0 pwl(0 {code_bit0*vdd} 1n {code_bit0*vdd})
rband0 band0_src band0 1000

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

* operating point
.control
op
print i(vctrl)
echo RUN_COMPLETE
.endc
.end
