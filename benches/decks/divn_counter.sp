* Calibration counter gated over a count window
.include corner.sp

* clock period, edges and run length (the nominal 2.5 GHz count with a hold)
.param clk_period=4e-10
.param clk_edge=6e-11
.param clk_width=1.4e-10
.param tstep=5e-12
.param tstop=4.134e-08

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

* count enable and clear, each through 1 kohm
* The high level is 0.7 V here. The bench writes these schedules at its corner's vdd.
Vcnt_en cnt_en_src 0 pwl(0 0 3.34e-09 0 3.36e-09 0.7 1.934e-08 0.7 1.936e-08 0)
Rcnt_en cnt_en_src cnt_en 1000
Vclear clear_src 0 pwl(0 0.7 1.8e-09 0.7 1.82e-09 0)
Rclear clear_src clear 1000

* device under test and its count wires
Xdut clk cnt_en clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_dut 0 cal_counter
Cw_count11 count11 0 {cwire}
Cw_count10 count10 0 {cwire}
Cw_count9 count9 0 {cwire}
Cw_count8 count8 0 {cwire}
Cw_count7 count7 0 {cwire}
Cw_count6 count6 0 {cwire}
Cw_count5 count5 0 {cwire}
Cw_count4 count4 0 {cwire}
Cw_count3 count3 0 {cwire}
Cw_count2 count2 0 {cwire}
Cw_count1 count1 0 {cwire}
Cw_count0 count0 0 {cwire}

* analysis
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata counter.dat v(clk) v(cnt_en) i(Vdut) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
echo RUN_COMPLETE
.endc
.end
