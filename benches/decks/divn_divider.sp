* Divider with ratio changes and presets
.include corner.sp

* clock period, edges and run length (the nominal 2.5 GHz run)
.param clk_period=4e-10
.param clk_edge=6e-11
.param clk_width=1.4e-10
.param tstep=5e-12
.param tstop=8.84e-08

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* clock with 15% edges through an inverter pair
Vclk clk_src 0 pulse(0 {vdd} {clk_period} {clk_edge} {clk_edge} {clk_width} {clk_period})
Ndrv1_p clk_mid clk_src vdd vdd pmos_lvt nfin=2
Ndrv1_n clk_mid clk_src 0 0 nmos_lvt nfin=2
Ndrv2_p clk clk_mid vdd vdd pmos_lvt nfin=2
Ndrv2_n clk clk_mid 0 0 nmos_lvt nfin=2
Cw_clk_mid clk_mid 0 {cwire}
Cw_clk clk 0 {cwire}

* ratio bits, carry and preset, each through 1 kohm
* The high level is 0.7 V here. The bench writes these schedules at its corner's vdd.
Vm3 m3_src 0 pwl(0 0 1.66e-08 0 1.662e-08 0.7 4.02e-08 0.7 4.022e-08 0 4.74e-08 0 4.742e-08 0.7 5.54e-08 0.7 5.542e-08 0 5.78e-08 0 5.782e-08 0.7 6.58e-08 0.7 6.582e-08 0 7.06e-08 0 7.062e-08 0.7)
Rm3 m3_src m3 1000
Vm2 m2_src 0 pwl(0 0.7 1.66e-08 0.7 1.662e-08 0 4.02e-08 0 4.022e-08 0.7 4.74e-08 0.7 4.742e-08 0 5.54e-08 0 5.542e-08 0.7 5.78e-08 0.7 5.782e-08 0 6.58e-08 0 6.582e-08 0.7 7.06e-08 0.7 7.062e-08 0)
Rm2 m2_src m2 1000
Vm1 m1_src 0 pwl(0 0 6.6e-09 0 6.62e-09 0.7 1.66e-08 0.7 1.662e-08 0 2.98e-08 0 2.982e-08 0.7 4.02e-08 0.7 4.022e-08 0 4.74e-08 0 4.742e-08 0.7 5.54e-08 0.7 5.542e-08 0 5.78e-08 0 5.782e-08 0.7 6.58e-08 0.7 6.582e-08 0 7.06e-08 0 7.062e-08 0.7)
Rm1 m1_src m1 1000
Vm0 m0_src 0 pwl(0 0.7 6.6e-09 0.7 6.62e-09 0 1.12e-08 0 1.122e-08 0.7 1.66e-08 0.7 1.662e-08 0 2.28e-08 0 2.282e-08 0.7 2.98e-08 0.7 2.982e-08 0 4.02e-08 0 4.022e-08 0.7 4.74e-08 0.7 4.742e-08 0 5.54e-08 0 5.542e-08 0.7 5.78e-08 0.7 5.782e-08 0 6.58e-08 0 6.582e-08 0.7 7.06e-08 0.7 7.062e-08 0)
Rm0 m0_src m0 1000
Vcarry carry_src 0 0
Rcarry carry_src carry 1000
Vpreset preset_src 0 pwl(0 0.7 1.8e-09 0.7 1.82e-09 0 7.692e-08 0 7.694e-08 0.7 7.94e-08 0.7 7.942e-08 0)
Rpreset preset_src preset 1000

* device under test and its fb load
Xdut clk m3 m2 m1 m0 carry preset fb vdd_dut 0 divn
Cfb fb 0 1e-15
Cw_fb fb 0 {cwire}

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata divn.dat v(clk) v(fb) i(Vdut)
echo RUN_COMPLETE
.endc
.end
