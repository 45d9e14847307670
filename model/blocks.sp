* Behavioural blocks
* Each subcircuit has the ports of the transistor cell of the same name without
* the _model suffix, so a deck can swap one for the other. Their parameters are
* fitted to the block benches; the defaults are the typical-corner plan.

* Rising-edge flip-flop with asynchronous clear
* Two latches charge 1 fF through 1 mS, so each follows in about 1 ps.
.subckt dff_model clk d clear q vdd vss
Bmaster vss master I = 1m*((v(d,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) - v(master,vss))
+ * (v(clk,vss) < v(vdd,vss)/2 ? 1 : 0) - 1m*v(master,vss)*(v(clear,vss) > v(vdd,vss)/2 ? 1 : 0)
Cmaster master vss 1f
Rmaster master vss 1e12
Bslave vss q I = 1m*((v(master,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) - v(q,vss))
+ * (v(clk,vss) > v(vdd,vss)/2 ? 1 : 0) - 1m*v(q,vss)*(v(clear,vss) > v(vdd,vss)/2 ? 1 : 0)
Cslave q vss 1f
Rslave q vss 1e12
.ends dff_model

* Ring oscillator
* Period is linear in the band code, and frequency moves by span over the
* control window (0.36 to 0.64 vdd) about its middle.
.subckt ring_vco_model vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd vss
+ tzero=117.6p tunit=4.32p span=0.12 sharpness=8
Bcode code vss V = (v(band0,vss) > v(vdd,vss)/2) + 2*(v(band1,vss) > v(vdd,vss)/2)
+ + 4*(v(band2,vss) > v(vdd,vss)/2) + 8*(v(band3,vss) > v(vdd,vss)/2)
+ + 16*(v(band4,vss) > v(vdd,vss)/2) + 32*(v(band5,vss) > v(vdd,vss)/2)
+ + 64*(v(band6,vss) > v(vdd,vss)/2)
* phase in cycles on a 1 nF integrator, held at zero through the operating point
Bphase vss phase I = (time > 0 ? 1n : 0) * (1 + span*(v(vctrl,vss)/v(vdd,vss) - 0.5)/0.28)
+ / (tzero + tunit*v(code,vss))
Cphase phase vss 1n
Rphase phase vss 1e15
Bp drivep vss V = v(vdd,vss)/2*(1 + tanh(sharpness*sin(2*pi*v(phase,vss))))
Bn driven vss V = v(vdd,vss)/2*(1 - tanh(sharpness*sin(2*pi*v(phase,vss))))
* drive through the output resistance of an inverter
Rp drivep outp 200
Rn driven outn 200
.ends ring_vco_model

* Divide-by-2
.subckt div2_cml_model clkp clkn qp qn vdd vss
xflop clkp qn vss qp vdd vss dff_model
Bn qn vss V = v(vdd,vss) - v(qp,vss)
.ends div2_cml_model

* Level converter
.subckt cml2cmos_model inp inn out vdd vss
Bout out vss V = v(vdd,vss)/2*(1 + tanh(20*v(inp,inn)/v(vdd,vss)))
.ends cml2cmos_model

* Divide-by-M
* A down counter from M-1 to 0 that loads M only at zero; fb is registered,
* so it is high for one input period in every M.
.subckt divn_model clk m3 m2 m1 m0 preset fb vdd vss
Bratio ratio vss V = (v(m0,vss) > v(vdd,vss)/2) + 2*(v(m1,vss) > v(vdd,vss)/2)
+ + 4*(v(m2,vss) > v(vdd,vss)/2) + 8*(v(m3,vss) > v(vdd,vss)/2)
Bcount count vss V = (v(c0,vss) > v(vdd,vss)/2) + 2*(v(c1,vss) > v(vdd,vss)/2)
+ + 4*(v(c2,vss) > v(vdd,vss)/2) + 8*(v(c3,vss) > v(vdd,vss)/2)
Bnext next vss V = (v(preset,vss) > v(vdd,vss)/2 || v(count,vss) < 0.5) ? v(ratio,vss) - 1 : v(count,vss) - 1
Bd0 d0 vss V = v(vdd,vss)*(floor(v(next,vss) + 0.5) - 2*floor((v(next,vss) + 0.5)/2))
Bd1 d1 vss V = v(vdd,vss)*(floor((v(next,vss) + 0.5)/2) - 2*floor((v(next,vss) + 0.5)/4))
Bd2 d2 vss V = v(vdd,vss)*(floor((v(next,vss) + 0.5)/4) - 2*floor((v(next,vss) + 0.5)/8))
Bd3 d3 vss V = v(vdd,vss)*(floor((v(next,vss) + 0.5)/8) - 2*floor((v(next,vss) + 0.5)/16))
Bterminal terminal vss V = (v(preset,vss) < v(vdd,vss)/2 && v(count,vss) < 0.5) ? v(vdd,vss) : 0
xc0 clk d0 vss c0 vdd vss dff_model
xc1 clk d1 vss c1 vdd vss dff_model
xc2 clk d2 vss c2 vdd vss dff_model
xc3 clk d3 vss c3 vdd vss dff_model
xfb clk terminal vss fb vdd vss dff_model
.ends divn_model

* Phase-frequency detector
* Reset is delayed 40 ps by an RC on the AND of both outputs.
.subckt pfd_model ref fb en up upb dn dnb vdd vss
Band both vss V = (v(up,vss) > v(vdd,vss)/2 && v(dn,vss) > v(vdd,vss)/2) ? v(vdd,vss) : 0
Rdelay both delayed 40k
Cdelay delayed vss 1f
Bclear clear vss V = (v(delayed,vss) > v(vdd,vss)/2 || v(en,vss) < v(vdd,vss)/2) ? v(vdd,vss) : 0
xup ref vdd clear up vdd vss dff_model
xdn fb vdd clear dn vdd vss dff_model
Bupb upb vss V = v(vdd,vss) - v(up,vss)
Bdnb dnb vss V = v(vdd,vss) - v(dn,vss)
.ends pfd_model

* Charge pump
.subckt cp_model up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd vss
+ lsb=3.3u
Btrim code vss V = (v(trim0,vss) > v(vdd,vss)/2) + 2*(v(trim1,vss) > v(vdd,vss)/2)
+ + 4*(v(trim2,vss) > v(vdd,vss)/2) + 8*(v(trim3,vss) > v(vdd,vss)/2)
+ + 16*(v(trim4,vss) > v(vdd,vss)/2)
Bpump vss vctrl I = (v(preset,vss) < v(vdd,vss)/2 ? 1 : 0) * lsb * v(code,vss)
+ * ((v(up,vss) > v(vdd,vss)/2) - (v(dn,vss) > v(vdd,vss)/2))
Bpreset vset vc1 I = (v(preset,vss) > v(vdd,vss)/2 ? 1 : 0) * v(vset,vc1)/500
.ends cp_model

* Bias
.subckt bias_model en vsel1 vsel0 nbias vset vdd vss
Bset vset vss V = v(vdd,vss)*((v(vsel0,vss) > v(vdd,vss)/2) ? 0.36 : ((v(vsel1,vss) > v(vdd,vss)/2) ? 0.64 : 0.5))
Rset vset vss 1meg
Bbias nbias vss V = 0.35
.ends bias_model

* Output buffer
.subckt out_buffer_model in out vdd vss
Bout out vss V = v(vdd,vss)/2*(1 - tanh(20*(v(in,vss)/v(vdd,vss) - 0.5)))
.ends out_buffer_model

* Calibration counter, idle in the loop runs
.subckt cal_counter_model clk cnt_en clear count11 count10 count9 count8 count7 count6 count5
+ count4 count3 count2 count1 count0 vdd vss
Rload clk vss 1g
Rcount11 count11 vss 1g
Rcount10 count10 vss 1g
Rcount9 count9 vss 1g
Rcount8 count8 vss 1g
Rcount7 count7 vss 1g
Rcount6 count6 vss 1g
Rcount5 count5 vss 1g
Rcount4 count4 vss 1g
Rcount3 count3 vss 1g
Rcount2 count2 vss 1g
Rcount1 count1 vss 1g
Rcount0 count0 vss 1g
.ends cal_counter_model
