* Whole loop from the preset, behavioural ring and dividers
.include corner.sp

* ring and divider model
* It stands in the place of the ring, its buffers, div2, the level converter, divn, the
* converter at code 32 and the counter's clock gate, and lock.py writes its gain, lock point,
* latency, fb edge and vctrl load as measured at the run's corner and ratio. The numbers here
* are those of the typical corner at N = 10.
.subckt ring_divider vctrl fb vdd vss
* ring cycles less N fref t, on 1 F
* The phase is kept near zero instead of counting every cycle, because reltol on a node of
* hundreds of volts would allow part of a cycle of error.
Bphase vss theta i=1560063487.7*(v(vctrl)-0.333835330189)
Ctheta theta vss 1
* fixed latency from the ring to fb, a matched lossless line
Ephase sent vss theta vss 1
Tlatency sent vss delayed vss z0=1k td=3.02050574153e-10
Rlatency delayed vss 1k
* ring's gate load and leakage on vctrl
Cring vctrl vss 5.7729e-14
Iring vctrl vss -1.23923e-10
* fb, a square wave at fref advanced by the delayed phase over N, with the converter's edge
Bfb fb vss v=0.5*v(vdd,vss)*(1+tanh(97.5093*sin(6.28318530718*(250000000*(time-1e-09)+v(delayed)/10))))
.ends ring_divider

* pll_core with the model in place of the ring and dividers
* The detector, whose output the integer mode does not read, is cut down to its input gates.
* This copy is the one that lock.py builds from cells/pll_core.sp and cells/bbpd.sp at every
* corner (python3 benches/lock.py --core-netlist --behavioural prints it), and the bench stops
* if the two differ.
.subckt bbpd_inputs ref fb_dtc vdd vss
Nrd1_p refb ref vdd vdd pmos_lvt nfin=1
Nrd1_n refb ref vss vss nmos_lvt nfin=1
Nfd1_p fbb fb_dtc vdd vdd pmos_lvt nfin=1
Nfd1_n fbb fb_dtc vss vss nmos_lvt nfin=1
Cw_refb refb vss {cwire}
Cw_fbb fbb vss {cwire}
.ends bbpd_inputs

.subckt pll_core_behavioural ref en pfd_en trim4 trim3 trim2 trim1 trim0 preset vsel1 vsel0 fb vdd vss
xbias en vsel1 vsel0 nbias vset vdd vss bias
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd vss cp
xfilter vctrl vc1 vss loop_filter
xosc vctrl fb vdd vss ring_divider
xbbpd ref fb vdd vss bbpd_inputs
cw1 nbias vss {cwire}
cw2 vset vss {cwire}
cw3 up vss {cwire}
cw4 upb vss {cwire}
cw5 dn vss {cwire}
cw6 dnb vss {cwire}
cw7 vc1 vss {cwire}
cw8 vctrl vss {cwire}
cw15 fb vss {cwire}
.ends pll_core_behavioural

* supply and reference
* lock.py holds vref_source and vpfd_en at 0 for the open-loop run
vdd vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 8.93973e-09 20p 20p 1.98e-09 4e-09)
* reference through a 100 ohm source
rref ref_source ref 100

* trim 10
v_trim4 trim4 0 0.0
v_trim3 trim3 0 0.7
v_trim2 trim2 0 0.0
v_trim1 trim1 0 0.7
v_trim0 trim0 0 0.0

* preset path and bias select
vpreset preset 0 0
vvsel1 vsel1 0 0
vvsel0 vsel0 0 0

* bias on from the start, the loop closed by pfd_en
vbias_en bias_en 0 {vdd}
vpfd_en pfd_en 0 pwl(0 0 8.44973e-09 0 8.46973e-09 {vdd})

* guard windows
* lock.py writes a breakpoint every 6 ps from 60 ps before to 120 ps after each reference
* edge and each fb edge at zero phase and every 12 ps on to 216 ps, and about their falls
* every 6 ps from 40 ps before to 40 ps after and every 12 ps on to 112 ps, to hold the step
* short where the PFD and pump switch.
vguard guard 0 pwl(0 0 9.4e-10 1 9.46e-10 0 9.52e-10 1 9.58e-10 0 9.64e-10 1 9.7e-10 0 9.76e-10 1 9.82e-10 0 9.88e-10 1 9.94e-10 0 1e-09 1 1.006e-09 0 1.012e-09 1 1.018e-09 0 1.024e-09 1 1.03e-09 0 1.036e-09 1 1.042e-09 0 1.048e-09 1 1.054e-09 0 1.06e-09 1 1.066e-09 0 1.072e-09 1 1.078e-09 0 1.084e-09 1 1.09e-09 0 1.096e-09 1 1.102e-09 0 1.108e-09 1 1.114e-09 0 1.12e-09 1 1.132e-09 0 1.144e-09 1 1.156e-09 0 1.168e-09 1 1.18e-09 0 1.192e-09 1 1.204e-09 0 1.216e-09 1 2.96e-09 0 2.966e-09 1 2.972e-09 0 2.978e-09 1 2.984e-09 0 2.99e-09 1 2.996e-09 0 3.002e-09 1 3.008e-09 0 3.014e-09 1 3.02e-09 0 3.026e-09 1 3.032e-09 0 3.038e-09 1 3.044e-09 0 3.052e-09 1 3.064e-09 0 3.076e-09 1 3.088e-09 0 3.1e-09 1 3.112e-09 0 4.94e-09 1 4.946e-09 0 4.952e-09 1 4.958e-09 0 4.964e-09 1 4.97e-09 0 4.976e-09 1 4.982e-09 0 4.988e-09 1 4.994e-09 0 5e-09 1 5.006e-09 0 5.012e-09 1 5.018e-09 0 5.024e-09 1 5.03e-09 0 5.036e-09 1 5.042e-09 0 5.048e-09 1 5.054e-09 0 5.06e-09 1 5.066e-09 0 5.072e-09 1 5.078e-09 0 5.084e-09 1 5.09e-09 0 5.096e-09 1 5.102e-09 0 5.108e-09 1 5.114e-09 0 5.12e-09 1 5.132e-09 0 5.144e-09 1 5.156e-09 0 5.168e-09 1 5.18e-09 0 5.192e-09 1 5.204e-09 0 5.216e-09 1 6.96e-09 0 6.966e-09 1 6.972e-09 0 6.978e-09 1 6.984e-09 0 6.99e-09 1 6.996e-09 0 7.002e-09 1 7.008e-09 0 7.014e-09 1 7.02e-09 0 7.026e-09 1 7.032e-09 0 7.038e-09 1 7.044e-09 0 7.052e-09 1 7.064e-09 0 7.076e-09 1 7.088e-09 0 7.1e-09 1 7.112e-09 0 8.88973e-09 1 8.89573e-09 0 8.90173e-09 1 8.90773e-09 0 8.91373e-09 1 8.91973e-09 0 8.92573e-09 1 8.93173e-09 0 8.93773e-09 1 8.94373e-09 0 8.94973e-09 1 8.95573e-09 0 8.96173e-09 1 8.96773e-09 0 8.97373e-09 1 8.97973e-09 0 8.98573e-09 1 8.99173e-09 0 8.99773e-09 1 9.00373e-09 0 9.00973e-09 1 9.01573e-09 0 9.02173e-09 1 9.02773e-09 0 9.03373e-09 1 9.03973e-09 0 9.04573e-09 1 9.05173e-09 0 9.05773e-09 1 9.06373e-09 0 9.06973e-09 1 9.078e-09 0 9.08173e-09 1 9.09e-09 0 9.09373e-09 1 9.102e-09 0 9.10573e-09 1 9.114e-09 0 9.11773e-09 1 9.12973e-09 0 9.14173e-09 1 9.15373e-09 0 9.16573e-09 1 9.18e-09 0 9.192e-09 1 9.204e-09 0 9.216e-09 1 1.090973e-08 0 1.091573e-08 1 1.092173e-08 0 1.092773e-08 1 1.093373e-08 0 1.093973e-08 1 1.094573e-08 0 1.095173e-08 1 1.095773e-08 0 1.096373e-08 1 1.096973e-08 0 1.097573e-08 1 1.098173e-08 0 1.098773e-08 1 1.099373e-08 0 1.100173e-08 1 1.1008e-08 0 1.101373e-08 1 1.102e-08 0 1.102573e-08 1 1.1032e-08 0 1.103773e-08 1 1.1044e-08 0 1.104973e-08 1 1.106173e-08 0 1.1076e-08 1 1.1088e-08 0 1.11e-08 1 1.1112e-08 0 1.288973e-08 1 1.289573e-08 0 1.290173e-08 1 1.290773e-08 0 1.291373e-08 1 1.291973e-08 0 1.292573e-08 1 1.293173e-08 0 1.293773e-08 1 1.294373e-08 0 1.294973e-08 1 1.295573e-08 0 1.296173e-08 1 1.296773e-08 0 1.297373e-08 1 1.297973e-08 0 1.298573e-08 1 1.299173e-08 0 1.299773e-08 1 1.300373e-08 0 1.300973e-08 1 1.301573e-08 0 1.302173e-08 1 1.302773e-08 0 1.303373e-08 1 1.303973e-08 0 1.304573e-08 1 1.305173e-08 0 1.305773e-08 1 1.306373e-08 0 1.306973e-08 1 1.3078e-08 0 1.308173e-08 1 1.309e-08 0 1.309373e-08 1 1.3102e-08 0 1.310573e-08 1 1.3114e-08 0 1.311773e-08 1 1.312973e-08 0 1.314173e-08 1 1.315373e-08 0 1.316573e-08 1 1.318e-08 0 1.3192e-08 1 1.3204e-08 0 1.3216e-08 1 1.490973e-08 0 1.491573e-08 1 1.492173e-08 0 1.492773e-08 1 1.493373e-08 0 1.493973e-08 1 1.494573e-08 0 1.495173e-08 1 1.495773e-08 0 1.496373e-08 1 1.496973e-08 0 1.497573e-08 1 1.498173e-08 0 1.498773e-08 1 1.499373e-08 0 1.500173e-08 1 1.5008e-08 0 1.501373e-08 1 1.502e-08 0 1.502573e-08 1 1.5032e-08 0 1.503773e-08 1 1.5044e-08 0 1.504973e-08 1 1.506173e-08 0 1.5076e-08 1 1.5088e-08 0 1.51e-08 1 1.5112e-08 0 1.688973e-08 1 1.689573e-08 0 1.690173e-08 1 1.690773e-08 0 1.691373e-08 1 1.691973e-08 0 1.692573e-08 1 1.693173e-08 0 1.693773e-08 1 1.694373e-08 0 1.694973e-08 1 1.695573e-08 0 1.696173e-08 1 1.696773e-08 0 1.697373e-08 1 1.697973e-08 0 1.698573e-08 1 1.699173e-08 0 1.699773e-08 1 1.700373e-08 0 1.700973e-08 1 1.701573e-08 0 1.702173e-08 1 1.702773e-08 0 1.703373e-08 1 1.703973e-08 0 1.704573e-08 1 1.705173e-08 0 1.705773e-08 1 1.706373e-08 0 1.706973e-08 1 1.7078e-08 0 1.708173e-08 1 1.709e-08 0 1.709373e-08 1 1.7102e-08 0 1.710573e-08 1 1.7114e-08 0 1.711773e-08 1 1.712973e-08 0 1.714173e-08 1 1.715373e-08 0 1.716573e-08 1 1.718e-08 0 1.7192e-08 1 1.7204e-08 0 1.7216e-08 1 1.890973e-08 0 1.891573e-08 1 1.892173e-08 0 1.892773e-08 1 1.893373e-08 0 1.893973e-08 1 1.894573e-08 0 1.895173e-08 1 1.895773e-08 0 1.896373e-08 1 1.896973e-08 0 1.897573e-08 1 1.898173e-08 0 1.898773e-08 1 1.899373e-08 0 1.900173e-08 1 1.9008e-08 0 1.901373e-08 1 1.902e-08 0 1.902573e-08 1 1.9032e-08 0 1.903773e-08 1 1.9044e-08 0 1.904973e-08 1 1.906173e-08 0 1.9076e-08 1 1.9088e-08 0 1.91e-08 1 1.9112e-08 0 2.088973e-08 1 2.089573e-08 0 2.090173e-08 1 2.090773e-08 0 2.091373e-08 1 2.091973e-08 0 2.092573e-08 1 2.093173e-08 0 2.093773e-08 1 2.094373e-08 0 2.094973e-08 1 2.095573e-08 0 2.096173e-08 1 2.096773e-08 0 2.097373e-08 1 2.097973e-08 0 2.098573e-08 1 2.099173e-08 0 2.099773e-08 1)
rguard guard 0 1k

* core and loads
xcore ref bias_en pfd_en trim4 trim3 trim2 trim1 trim0 preset vsel1 vsel0 fb vdd 0
+ pll_core_behavioural
cw1 ref 0 {cwire}

* start state
* The bias and pump start at their own operating point (lock_bias.sp at this trim and vctrl),
* the PFD idle, the supply and trim at their levels, vctrl on C1 and C2 and the phase at zero.
.ic v(xcore.nbias)=0.380371 v(xcore.vset)=0.35 v(xcore.xbias.ampdiode)=0.397423 v(xcore.xbias.amptail)=0.185832 v(xcore.xbias.cpx)=0.652697 v(xcore.xbias.diox)=0.0665884 v(xcore.xbias.dioy)=0.0178378 v(xcore.xbias.lowx)=0.252 v(xcore.xbias.midx)=0.699999 v(xcore.xbias.ntail)=0.329799 v(xcore.xbias.pgate)=0.359147 v(xcore.xbias.selmid)=0.699998 v(xcore.xbias.selmidb)=9.48867e-07 v(xcore.xbias.sense)=0.446118 v(xcore.xbias.tailx)=0.00987329 v(xcore.xbias.tap36)=0.252 v(xcore.xbias.tap50)=0.35 v(xcore.xbias.tap64)=0.448 v(xcore.xbias.vix)=0.65408 v(xcore.xbias.vsel1b)=0.699999 v(xcore.xcp.adiode)=0.235212 v(xcore.xcp.atail)=0.526941 v(xcore.xcp.atailx)=0.667572 v(xcore.xcp.dac0)=0.352491 v(xcore.xcp.dac0x)=0.368114 v(xcore.xcp.dac1)=0.0179263 v(xcore.xcp.dac1x)=0.0670398 v(xcore.xcp.dac2)=0.352508 v(xcore.xcp.dac2x)=0.368137 v(xcore.xcp.dac3)=0.0179264 v(xcore.xcp.dac3x)=0.0670398 v(xcore.xcp.dac4)=0.352503 v(xcore.xcp.dac4x)=0.368132 v(xcore.xcp.dnsrc)=0.296811 v(xcore.xcp.dnx)=0.0283746 v(xcore.xcp.dump)=0.328617 v(xcore.xcp.ndn)=0.274615 v(xcore.xcp.pbias)=0.412643 v(xcore.xcp.pdx)=0.665382 v(xcore.xcp.presetb)=0.699999 v(xcore.xcp.rep)=0.335686 v(xcore.xcp.repns)=0.291486 v(xcore.xcp.repnx)=0.0283201 v(xcore.xcp.repps)=0.413157 v(xcore.xcp.reppx)=0.66539 v(xcore.xcp.upsrc)=0.409092 v(xcore.xcp.upx)=0.665324 v(xcore.up)=0 v(xcore.upb)=0.7 v(xcore.dn)=0 v(xcore.dnb)=0.7 v(vdd)=0.7 v(bias_en)=0.7 v(trim0)=0.0 v(trim1)=0.7 v(trim2)=0.0 v(trim3)=0.7 v(trim4)=0.0 v(xcore.vctrl)=0.333928 v(xcore.vc1)=0.333928 v(xcore.xosc.theta)=0

* analysis
* Three reference cycles after the first edge, where the lock bench runs until settled.
.options method=trap
.tran 1p 2.1e-08 0 1e-10 uic
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xcore.vctrl) v(xcore.up) v(xcore.dn)
run
wrdata lock_behavioural.dat v(ref) v(fb) v(xcore.vctrl) v(xcore.up) v(xcore.dn)
echo RUN_COMPLETE
.endc
.end
