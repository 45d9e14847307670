* Bang-bang detector with its ref and fb_dtc drivers
.include corner.sp

* timing, set by bbpd.py
.param ref_period=4e-9
.param ref_delay=1e-9
.param ref_edge=20e-12
.param ramp_time=300e-12
.param ramp_hold=200e-12
.param fb_edge=30e-12
.param tstep=1e-12
.param tstop=400e-9
.param tmax=5e-12

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* reference through a 100 ohm source
Vref ref_src 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref ref_src ref {100*rscale}
Cw_ref ref 0 {cwire}

* fb_dtc from a buffered edge, as the converter's sharpening inverter drives it
* The edge is where a fixed ramp crosses vfb_time, a level that the script alters
* between cycles. An altered pulse source loses its breakpoints and so its edge shape.
Vramp ramp 0 pulse(0 1 {ref_delay-ramp_time/2} {ramp_time} {ramp_time} {ramp_hold} {ref_period})
Vfb_time fb_time 0 0.5
Bfb fb_src 0 v={vdd/2}*(1+tanh((v(ramp)-v(fb_time))*{2.197*ramp_time/fb_edge}))
Nfb1_p fb_mid fb_src vdd vdd pmos_lvt nfin=1
Nfb1_n fb_mid fb_src 0 0 nmos_lvt nfin=1
Nfb2_p fb_dtc fb_mid vdd vdd pmos_lvt nfin=2
Nfb2_n fb_dtc fb_mid 0 0 nmos_lvt nfin=2
Cw_fb_mid fb_mid 0 {cwire}
Cw_fb_dtc fb_dtc 0 {cwire}

* the PFD's input buffers load ref and fb_dtc too
Nlr_p ref_load ref vdd vdd pmos_lvt nfin=1
Nlr_n ref_load ref 0 0 nmos_lvt nfin=1
Nlf_p fb_load fb_dtc vdd vdd pmos_lvt nfin=1
Nlf_n fb_load fb_dtc 0 0 nmos_lvt nfin=1
Cw_ref_load ref_load 0 {cwire}
Cw_fb_load fb_load 0 {cwire}

* trim code, changed by the script between samples
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* time grid around each ref edge, written by bbpd.py
* Its corners hold the step to 2 ps there. The thresholds moved by up to 0.5 ps between
* codes with the 5 ps steps that the rest of the cycle uses.
Vgrid grid 0 pwl(0 0 4e-9 0) r=0

* device under test, early into a logic flip-flop's input
Xdut ref fb_dtc trim3 trim2 trim1 trim0 early vdd_dut 0 bbpd
Cearly early 0 {0.5f*cscale}
Cw_early early 0 {cwire}

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb_dtc) v(early) v(xdut.ck)
echo DECK_LOADED
.endc
.end
