* Digital-to-time converter

* ramp current source
.subckt dtc_ramp_source tail vdd vss

* fixed branch
* 540 Ohm: nearly half the ramp's current with the least noise, 4kT/R at the 0.35 V that the
* switch leaves on tail. It is 22% weaker than the replica's fixed branch scaled up (444 Ohm),
* because with the two equal the LSB fell by about 0.02% per mV at tt and ff_cold.
Rfix tail vss {540*rscale}

* steered branch, its gate set by the servo
* 1080 fins with 300 Ohm: 0.2 V of degeneration cuts the device's noise at tt and ff_cold, and
* the gate still sits 0.08 V under vdd at ss and -40 C, where this branch carries the most
Nsteer tail gate steer vss nmos_lvt nfin=1080
Rsteer steer vss {300*rscale}

* servo
* The servo holds trip at the replica detector's threshold, so the replica carries
* (vdd - trip) / Rtrip and the ramp about 180 times that. The ramp's swing and its current then
* move together, and the LSB follows Rtrip x Cunit / 180.
* 30.5 kOhm: LSB 1.004 ps at ff with 0.735 V and 125 C, the smallest in the range, and the
* delay noise at ss_hot just under that of the ramp current with its gates on vdd
Rtrip vdd trip {30.5k*rscale}
* replica of the ramp's switch and both branches at 1/180
Nrsw trip vdd rtail vss nmos_lvt nfin=2
Rrfix rtail vss {80k*rscale}
Nrsteer rtail servo rsteer vss nmos_lvt nfin=6
Rrsteer rsteer vss {54k*rscale}
* replica detector, the detector with one PMOS fin less: its threshold sits a few mV lower, which
* centres the LSB's temperature coefficient between ss_hot (-0.005% per C) and ff_cold (+0.003)
Nrd_p trip_b trip vdd vdd pmos_lvt nfin=7
Nrd_n1 trip_b trip rd1 vss nmos_lvt nfin=1
Nrd_n2 rd1 trip rd2 vss nmos_lvt nfin=1
Nrd_n3 rd2 trip vss vss nmos_lvt nfin=1
* second stage, the detector's inverter, so that its input sits near the first stage's threshold
Nam_p servo trip_b vdd vdd pmos_lvt nfin=8
Nam_n1 servo trip_b am1 vss nmos_lvt nfin=1
Nam_n2 am1 trip_b am2 vss nmos_lvt nfin=1
Nam_n3 am2 trip_b vss vss nmos_lvt nfin=1
* 20 pF: dominant pole, loop crossover 5 to 36 MHz with 88 degrees of phase margin
Cservo servo vss {20p*cscale}
* 2 MOhm and 100 pF: 800 Hz, far under the 10 kHz edge of the jitter band, so the replica's
* noise, 13 times the ramp's own, does not reach the ramp
Rgate servo gate {2meg*rscale}
Cgate gate vss {100p*cscale}

* wire load
Cw_steer steer vss {cwire}
Cw_trip trip vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_rsteer rsteer vss {cwire}
Cw_trip_b trip_b vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_am1 am1 vss {cwire}
Cw_am2 am2 vss {cwire}
Cw_servo servo vss {cwire}
Cw_gate gate vss {cwire}
.ends dtc_ramp_source

* converter without its code register
.subckt dtc_core in clk sel_q q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 out vdd vss

* clock buffer
* 2 fins: drives the clock gates of A, B and the dummy stage
Nckb_p clkb clk vdd vdd pmos_lvt nfin=1
Nckb_n clkb clk vss vss nmos_lvt nfin=1
Nck_p ck clkb vdd vdd pmos_lvt nfin=2
Nck_n ck clkb vss vss nmos_lvt nfin=2

* retiming flip-flops: A samples in, B samples A one clock later
* A and B are divn's flip-flop with a static output, and their loads are identical,
* because their delay difference is an LSB error of the calibration
NAa aA in vdd vdd pmos_lvt nfin=1
NAb xA ck aA vdd pmos_lvt nfin=1
NAc xA in vss vss nmos_lvt nfin=1
NAd yA ck vdd vdd pmos_lvt nfin=1
NAe yA xA bA vss nmos_lvt nfin=2
NAf bA ck vss vss nmos_lvt nfin=2
NAg fa yA vdd vdd pmos_lvt nfin=1
NAh fa yA cA vss nmos_lvt nfin=1
NAi cA ck vss vss nmos_lvt nfin=1
Nqa_p qa fa vdd vdd pmos_lvt nfin=1
Nqa_n qa fa vss vss nmos_lvt nfin=1
NBa aB qa vdd vdd pmos_lvt nfin=1
NBb xB ck aB vdd pmos_lvt nfin=1
NBc xB qa vss vss nmos_lvt nfin=1
NBd yB ck vdd vdd pmos_lvt nfin=1
NBe yB xB bB vss nmos_lvt nfin=2
NBf bB ck vss vss nmos_lvt nfin=2
NBg fb yB vdd vdd pmos_lvt nfin=1
NBh fb yB cB vss nmos_lvt nfin=1
NBi cB ck vss vss nmos_lvt nfin=1
Nqb_p qb fb vdd vdd pmos_lvt nfin=1
Nqb_n qb fb vss vss nmos_lvt nfin=1
* dummy input stage: qb sees the load that B's input stage puts on qa
Ndum_a adum qb vdd vdd pmos_lvt nfin=1
Ndum_b xdum ck adum vdd pmos_lvt nfin=1
Ndum_c xdum qb vss vss nmos_lvt nfin=1

* input selection, s = qa when sel_q is low, qb when high
Nselb_p selb sel_q vdd vdd pmos_lvt nfin=1
Nselb_n selb sel_q vss vss nmos_lvt nfin=1
Nma1 use_a qa use_an vss nmos_lvt nfin=1
Nma2 use_an selb vss vss nmos_lvt nfin=1
Nma3 use_a qa vdd vdd pmos_lvt nfin=1
Nma4 use_a selb vdd vdd pmos_lvt nfin=1
Nmb1 use_b qb use_bn vss nmos_lvt nfin=1
Nmb2 use_bn sel_q vss vss nmos_lvt nfin=1
Nmb3 use_b qb vdd vdd pmos_lvt nfin=1
Nmb4 use_b sel_q vdd vdd pmos_lvt nfin=1
* Each input meets the same pull-down stack in one of two mirrored pairs, so s rises
* alike whichever flip-flop is selected.
Nms1 s use_a s_n1 vss nmos_lvt nfin=1
Nms2 s_n1 use_b vss vss nmos_lvt nfin=1
Nms3 s use_b s_n2 vss nmos_lvt nfin=1
Nms4 s_n2 use_a vss vss nmos_lvt nfin=1
Nms5 s use_a vdd vdd pmos_lvt nfin=1
Nms6 s use_b vdd vdd pmos_lvt nfin=1

* start latch: go is set by s and cleared by fire
Ng1 go_b s n2 vss nmos_lvt nfin=1
Ng2 go_b go n2 vss nmos_lvt nfin=1
Ng3 n2 fire_b vss vss nmos_lvt nfin=1
Ng4 p3 s vdd vdd pmos_lvt nfin=1
Ng5 go_b go p3 vdd pmos_lvt nfin=1
Ng6 go_b fire_b vdd vdd pmos_lvt nfin=1
* 12 fins: drives the 180-fin ramp switch and the precharge driver
Ngo_p go go_b vdd vdd pmos_lvt nfin=12
Ngo_n go go_b vss vss nmos_lvt nfin=12

* precharge
* 6 and 60 fins: turn the 1500-fin precharge device on and off within a few tens of ps
Npd_p pd go vdd vdd pmos_lvt nfin=6
Npd_n pd go vss vss nmos_lvt nfin=6
Npre_p pre pd vdd vdd pmos_lvt nfin=60
Npre_n pre pd vss vss nmos_lvt nfin=60
* 1500 fins: about 100 ps of RC with the full bank at ss_hot, so the node is back
* within 0.25 LSB about 1 ns after load (dtc bench, schematic)
Npre ramp pre vdd vdd pmos_lvt nfin=1500

* busy while A or B is high or the pulse timer runs
Nbs1 busy_b qa vss vss nmos_lvt nfin=1
Nbs2 busy_b qb vss vss nmos_lvt nfin=1
Nbs3 busy_b hold vss vss nmos_lvt nfin=1
Nbs4 bs1 hold vdd vdd pmos_lvt nfin=1
Nbs5 bs2 qa bs1 vdd pmos_lvt nfin=1
Nbs6 busy_b qb bs2 vdd pmos_lvt nfin=1
Nbusy_p busy busy_b vdd vdd pmos_lvt nfin=1
Nbusy_n busy busy_b vss vss nmos_lvt nfin=1

* fire latch: set when the ramp crosses during a conversion, held while busy
* Switching the bank at load pulls the ramp back across the threshold, so the crossing is
* only taken while go is high. A and B reach the latch only through busy, which keeps the
* timed path alike for both.
Nf1 fire_b sharp n3 vss nmos_lvt nfin=1
Nf2 n3 go vss vss nmos_lvt nfin=1
Nf3 fire_b fire n4 vss nmos_lvt nfin=1
Nf4 n4 busy vss vss nmos_lvt nfin=1
Nf5 p4 sharp vdd vdd pmos_lvt nfin=1
Nf6 p4 go vdd vdd pmos_lvt nfin=1
Nf7 fire_b fire p4 vdd pmos_lvt nfin=1
Nf8 fire_b busy p4 vdd pmos_lvt nfin=1
Nfire_p fire fire_b vdd vdd pmos_lvt nfin=1
Nfire_n fire fire_b vss vss nmos_lvt nfin=1

* pulse timer: out falls when fire has passed the slow stage
Ne1_p e1 fire_b vdd vdd pmos_lvt nfin=1
Ne1_n e1 fire_b vss vss nmos_lvt nfin=1
Nhold_p hold e1 vdd vdd pmos_lvt nfin=1
Nhold_n1 hold e1 e2a vss nmos_lvt nfin=1
Nhold_n2 e2a e1 e2b vss nmos_lvt nfin=1
Nhold_n3 e2b e1 vss vss nmos_lvt nfin=1
* 6.5 fF on the three-device pull-down: out stays high at least 100 ps at ff_cold
Chold hold vss {6.5f*cscale}
Ne3_p e3 hold vdd vdd pmos_lvt nfin=1
Ne3_n e3 hold vss vss nmos_lvt nfin=1

* output, high while fire is set and the timer has not run out
* 4-fin series pull-up: drives the PFD and detector inputs and the register's clock
Nout_p1 o1 fire_b vdd vdd pmos_lvt nfin=4
Nout_p2 out e3 o1 vdd pmos_lvt nfin=4
Nout_n1 out fire_b vss vss nmos_lvt nfin=2
Nout_n2 out e3 vss vss nmos_lvt nfin=2

* ramp: current-starved discharge through the switch into the ramp source
* 360 fins: the switch leaves tail 0.3 V up at ss and -40 C, so the steered branch stays out of
* triode there
Nsw ramp go tail vss nmos_lvt nfin=360
Xsource tail vdd vss dtc_ramp_source

* binary capacitor bank
* unit 8.86 fF: the dtc bench on the schematic gives an LSB of 1.02 ps at ff_cold,
* so 1023 codes span at least 1.0 ns
* NMOS switches at 4 fins a unit give each bit the same RC of a few ps. The PMOS ties at
* 1 fin a unit short an open bit's cap, so its plate never floats below ground, and
* return it to the ramp node within 1 ns of load at ss_hot.
Nb0 bank0 q0 vss vss nmos_lvt nfin=4
Nt0 bank0 q0 ramp vdd pmos_lvt nfin=1
Cb0 ramp bank0 {8.86f*cscale}
Nb1 bank1 q1 vss vss nmos_lvt nfin=8
Nt1 bank1 q1 ramp vdd pmos_lvt nfin=2
Cb1 ramp bank1 {17.72f*cscale}
Nb2 bank2 q2 vss vss nmos_lvt nfin=16
Nt2 bank2 q2 ramp vdd pmos_lvt nfin=4
Cb2 ramp bank2 {35.44f*cscale}
Nb3 bank3 q3 vss vss nmos_lvt nfin=32
Nt3 bank3 q3 ramp vdd pmos_lvt nfin=8
Cb3 ramp bank3 {70.88f*cscale}
Nb4 bank4 q4 vss vss nmos_lvt nfin=64
Nt4 bank4 q4 ramp vdd pmos_lvt nfin=16
Cb4 ramp bank4 {141.76f*cscale}
Nb5 bank5 q5 vss vss nmos_lvt nfin=128
Nt5 bank5 q5 ramp vdd pmos_lvt nfin=32
Cb5 ramp bank5 {283.52f*cscale}
Nb6 bank6 q6 vss vss nmos_lvt nfin=256
Nt6 bank6 q6 ramp vdd pmos_lvt nfin=64
Cb6 ramp bank6 {567.04f*cscale}
Nb7 bank7 q7 vss vss nmos_lvt nfin=512
Nt7 bank7 q7 ramp vdd pmos_lvt nfin=128
Cb7 ramp bank7 {1134.08f*cscale}
Nb8 bank8 q8 vss vss nmos_lvt nfin=1024
Nt8 bank8 q8 ramp vdd pmos_lvt nfin=256
Cb8 ramp bank8 {2268.16f*cscale}
Nb9 bank9 q9 vss vss nmos_lvt nfin=2048
Nt9 bank9 q9 ramp vdd pmos_lvt nfin=512
Cb9 ramp bank9 {4536.32f*cscale}
* fixed 16 units: the switch RC then moves the first codes' steps by at most 0.15 LSB
* (dtc bench, schematic, tt)
Cfix ramp vss {141.76f*cscale}

* threshold detector
* detector: 8-fin PMOS against three 1-fin NMOS in series puts the threshold near
* vdd less the PMOS threshold, which shrinks the swing at ss_hot and widens it at ff_cold
* and so narrows the LSB's spread over corners
Nsh_p sharp ramp vdd vdd pmos_lvt nfin=8
Nsh_n1 sharp ramp sh1 vss nmos_lvt nfin=1
Nsh_n2 sh1 ramp sh2 vss nmos_lvt nfin=1
Nsh_n3 sh2 ramp vss vss nmos_lvt nfin=1

* wire load
Cw_clkb clkb vss {cwire}
Cw_ck ck vss {cwire}
Cw_aA aA vss {cwire}
Cw_xA xA vss {cwire}
Cw_yA yA vss {cwire}
Cw_bA bA vss {cwire}
Cw_cA cA vss {cwire}
Cw_fa fa vss {cwire}
Cw_qa qa vss {cwire}
Cw_aB aB vss {cwire}
Cw_xB xB vss {cwire}
Cw_yB yB vss {cwire}
Cw_bB bB vss {cwire}
Cw_cB cB vss {cwire}
Cw_fb fb vss {cwire}
Cw_qb qb vss {cwire}
Cw_adum adum vss {cwire}
Cw_xdum xdum vss {cwire}
Cw_selb selb vss {cwire}
Cw_use_a use_a vss {cwire}
Cw_use_an use_an vss {cwire}
Cw_use_b use_b vss {cwire}
Cw_use_bn use_bn vss {cwire}
Cw_s_n1 s_n1 vss {cwire}
Cw_s_n2 s_n2 vss {cwire}
Cw_s s vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_go_b go_b vss {cwire}
Cw_go go vss {cwire}
Cw_pd pd vss {cwire}
Cw_pre pre vss {cwire}
Cw_busy_b busy_b vss {cwire}
Cw_bs1 bs1 vss {cwire}
Cw_bs2 bs2 vss {cwire}
Cw_busy busy vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_fire_b fire_b vss {cwire}
Cw_fire fire vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2a e2a vss {cwire}
Cw_e2b e2b vss {cwire}
Cw_hold hold vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_tail tail vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_bank0 bank0 vss {cwire}
Cw_bank1 bank1 vss {cwire}
Cw_bank2 bank2 vss {cwire}
Cw_bank3 bank3 vss {cwire}
Cw_bank4 bank4 vss {cwire}
Cw_bank5 bank5 vss {cwire}
Cw_bank6 bank6 vss {cwire}
Cw_bank7 bank7 vss {cwire}
Cw_bank8 bank8 vss {cwire}
Cw_bank9 bank9 vss {cwire}
Cw_sh1 sh1 vss {cwire}
Cw_sh2 sh2 vss {cwire}
Cw_sharp sharp vss {cwire}
.ends dtc_core

* converter with its code register
.subckt dtc in clk sel code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 load out vdd vss

* load buffer
Nlckb_p lckb load vdd vdd pmos_lvt nfin=1
Nlckb_n lckb load vss vss nmos_lvt nfin=1
* 4 fins: drives the clock gates of eleven flip-flops
Nlck_p lck lckb vdd vdd pmos_lvt nfin=4
Nlck_n lck lckb vss vss nmos_lvt nfin=4

* code register, divn's flip-flops with static outputs, loaded on load's rising edge
Nrsa ars sel vdd vdd pmos_lvt nfin=1
Nrsb xrs lck ars vdd pmos_lvt nfin=1
Nrsc xrs sel vss vss nmos_lvt nfin=1
Nrsd yrs lck vdd vdd pmos_lvt nfin=1
Nrse yrs xrs brs vss nmos_lvt nfin=2
Nrsf brs lck vss vss nmos_lvt nfin=2
Nrsg fs yrs vdd vdd pmos_lvt nfin=1
Nrsh fs yrs crs vss nmos_lvt nfin=1
Nrsi crs lck vss vss nmos_lvt nfin=1
Nqs_p sel_q fs vdd vdd pmos_lvt nfin=1
Nqs_n sel_q fs vss vss nmos_lvt nfin=1
Nr9a ar9 code9 vdd vdd pmos_lvt nfin=1
Nr9b xr9 lck ar9 vdd pmos_lvt nfin=1
Nr9c xr9 code9 vss vss nmos_lvt nfin=1
Nr9d yr9 lck vdd vdd pmos_lvt nfin=1
Nr9e yr9 xr9 br9 vss nmos_lvt nfin=2
Nr9f br9 lck vss vss nmos_lvt nfin=2
Nr9g f9 yr9 vdd vdd pmos_lvt nfin=1
Nr9h f9 yr9 cr9 vss nmos_lvt nfin=1
Nr9i cr9 lck vss vss nmos_lvt nfin=1
* output inverters scale with the bit's switch gates, 1 fin per 16 units
Nq9_p q9 f9 vdd vdd pmos_lvt nfin=32
Nq9_n q9 f9 vss vss nmos_lvt nfin=32
Nr8a ar8 code8 vdd vdd pmos_lvt nfin=1
Nr8b xr8 lck ar8 vdd pmos_lvt nfin=1
Nr8c xr8 code8 vss vss nmos_lvt nfin=1
Nr8d yr8 lck vdd vdd pmos_lvt nfin=1
Nr8e yr8 xr8 br8 vss nmos_lvt nfin=2
Nr8f br8 lck vss vss nmos_lvt nfin=2
Nr8g f8 yr8 vdd vdd pmos_lvt nfin=1
Nr8h f8 yr8 cr8 vss nmos_lvt nfin=1
Nr8i cr8 lck vss vss nmos_lvt nfin=1
Nq8_p q8 f8 vdd vdd pmos_lvt nfin=16
Nq8_n q8 f8 vss vss nmos_lvt nfin=16
Nr7a ar7 code7 vdd vdd pmos_lvt nfin=1
Nr7b xr7 lck ar7 vdd pmos_lvt nfin=1
Nr7c xr7 code7 vss vss nmos_lvt nfin=1
Nr7d yr7 lck vdd vdd pmos_lvt nfin=1
Nr7e yr7 xr7 br7 vss nmos_lvt nfin=2
Nr7f br7 lck vss vss nmos_lvt nfin=2
Nr7g f7 yr7 vdd vdd pmos_lvt nfin=1
Nr7h f7 yr7 cr7 vss nmos_lvt nfin=1
Nr7i cr7 lck vss vss nmos_lvt nfin=1
Nq7_p q7 f7 vdd vdd pmos_lvt nfin=8
Nq7_n q7 f7 vss vss nmos_lvt nfin=8
Nr6a ar6 code6 vdd vdd pmos_lvt nfin=1
Nr6b xr6 lck ar6 vdd pmos_lvt nfin=1
Nr6c xr6 code6 vss vss nmos_lvt nfin=1
Nr6d yr6 lck vdd vdd pmos_lvt nfin=1
Nr6e yr6 xr6 br6 vss nmos_lvt nfin=2
Nr6f br6 lck vss vss nmos_lvt nfin=2
Nr6g f6 yr6 vdd vdd pmos_lvt nfin=1
Nr6h f6 yr6 cr6 vss nmos_lvt nfin=1
Nr6i cr6 lck vss vss nmos_lvt nfin=1
Nq6_p q6 f6 vdd vdd pmos_lvt nfin=4
Nq6_n q6 f6 vss vss nmos_lvt nfin=4
Nr5a ar5 code5 vdd vdd pmos_lvt nfin=1
Nr5b xr5 lck ar5 vdd pmos_lvt nfin=1
Nr5c xr5 code5 vss vss nmos_lvt nfin=1
Nr5d yr5 lck vdd vdd pmos_lvt nfin=1
Nr5e yr5 xr5 br5 vss nmos_lvt nfin=2
Nr5f br5 lck vss vss nmos_lvt nfin=2
Nr5g f5 yr5 vdd vdd pmos_lvt nfin=1
Nr5h f5 yr5 cr5 vss nmos_lvt nfin=1
Nr5i cr5 lck vss vss nmos_lvt nfin=1
Nq5_p q5 f5 vdd vdd pmos_lvt nfin=2
Nq5_n q5 f5 vss vss nmos_lvt nfin=2
Nr4a ar4 code4 vdd vdd pmos_lvt nfin=1
Nr4b xr4 lck ar4 vdd pmos_lvt nfin=1
Nr4c xr4 code4 vss vss nmos_lvt nfin=1
Nr4d yr4 lck vdd vdd pmos_lvt nfin=1
Nr4e yr4 xr4 br4 vss nmos_lvt nfin=2
Nr4f br4 lck vss vss nmos_lvt nfin=2
Nr4g f4 yr4 vdd vdd pmos_lvt nfin=1
Nr4h f4 yr4 cr4 vss nmos_lvt nfin=1
Nr4i cr4 lck vss vss nmos_lvt nfin=1
Nq4_p q4 f4 vdd vdd pmos_lvt nfin=1
Nq4_n q4 f4 vss vss nmos_lvt nfin=1
Nr3a ar3 code3 vdd vdd pmos_lvt nfin=1
Nr3b xr3 lck ar3 vdd pmos_lvt nfin=1
Nr3c xr3 code3 vss vss nmos_lvt nfin=1
Nr3d yr3 lck vdd vdd pmos_lvt nfin=1
Nr3e yr3 xr3 br3 vss nmos_lvt nfin=2
Nr3f br3 lck vss vss nmos_lvt nfin=2
Nr3g f3 yr3 vdd vdd pmos_lvt nfin=1
Nr3h f3 yr3 cr3 vss nmos_lvt nfin=1
Nr3i cr3 lck vss vss nmos_lvt nfin=1
Nq3_p q3 f3 vdd vdd pmos_lvt nfin=1
Nq3_n q3 f3 vss vss nmos_lvt nfin=1
Nr2a ar2 code2 vdd vdd pmos_lvt nfin=1
Nr2b xr2 lck ar2 vdd pmos_lvt nfin=1
Nr2c xr2 code2 vss vss nmos_lvt nfin=1
Nr2d yr2 lck vdd vdd pmos_lvt nfin=1
Nr2e yr2 xr2 br2 vss nmos_lvt nfin=2
Nr2f br2 lck vss vss nmos_lvt nfin=2
Nr2g f2 yr2 vdd vdd pmos_lvt nfin=1
Nr2h f2 yr2 cr2 vss nmos_lvt nfin=1
Nr2i cr2 lck vss vss nmos_lvt nfin=1
Nq2_p q2 f2 vdd vdd pmos_lvt nfin=1
Nq2_n q2 f2 vss vss nmos_lvt nfin=1
Nr1a ar1 code1 vdd vdd pmos_lvt nfin=1
Nr1b xr1 lck ar1 vdd pmos_lvt nfin=1
Nr1c xr1 code1 vss vss nmos_lvt nfin=1
Nr1d yr1 lck vdd vdd pmos_lvt nfin=1
Nr1e yr1 xr1 br1 vss nmos_lvt nfin=2
Nr1f br1 lck vss vss nmos_lvt nfin=2
Nr1g f1 yr1 vdd vdd pmos_lvt nfin=1
Nr1h f1 yr1 cr1 vss nmos_lvt nfin=1
Nr1i cr1 lck vss vss nmos_lvt nfin=1
Nq1_p q1 f1 vdd vdd pmos_lvt nfin=1
Nq1_n q1 f1 vss vss nmos_lvt nfin=1
Nr0a ar0 code0 vdd vdd pmos_lvt nfin=1
Nr0b xr0 lck ar0 vdd pmos_lvt nfin=1
Nr0c xr0 code0 vss vss nmos_lvt nfin=1
Nr0d yr0 lck vdd vdd pmos_lvt nfin=1
Nr0e yr0 xr0 br0 vss nmos_lvt nfin=2
Nr0f br0 lck vss vss nmos_lvt nfin=2
Nr0g f0 yr0 vdd vdd pmos_lvt nfin=1
Nr0h f0 yr0 cr0 vss nmos_lvt nfin=1
Nr0i cr0 lck vss vss nmos_lvt nfin=1
Nq0_p q0 f0 vdd vdd pmos_lvt nfin=1
Nq0_n q0 f0 vss vss nmos_lvt nfin=1

Xcore in clk sel_q q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 out vdd vss dtc_core

* wire load
Cw_lckb lckb vss {cwire}
Cw_lck lck vss {cwire}
Cw_ars ars vss {cwire}
Cw_xrs xrs vss {cwire}
Cw_yrs yrs vss {cwire}
Cw_brs brs vss {cwire}
Cw_crs crs vss {cwire}
Cw_fs fs vss {cwire}
Cw_sel_q sel_q vss {cwire}
Cw_ar9 ar9 vss {cwire}
Cw_xr9 xr9 vss {cwire}
Cw_yr9 yr9 vss {cwire}
Cw_br9 br9 vss {cwire}
Cw_cr9 cr9 vss {cwire}
Cw_f9 f9 vss {cwire}
Cw_q9 q9 vss {cwire}
Cw_ar8 ar8 vss {cwire}
Cw_xr8 xr8 vss {cwire}
Cw_yr8 yr8 vss {cwire}
Cw_br8 br8 vss {cwire}
Cw_cr8 cr8 vss {cwire}
Cw_f8 f8 vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_ar7 ar7 vss {cwire}
Cw_xr7 xr7 vss {cwire}
Cw_yr7 yr7 vss {cwire}
Cw_br7 br7 vss {cwire}
Cw_cr7 cr7 vss {cwire}
Cw_f7 f7 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_ar6 ar6 vss {cwire}
Cw_xr6 xr6 vss {cwire}
Cw_yr6 yr6 vss {cwire}
Cw_br6 br6 vss {cwire}
Cw_cr6 cr6 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_ar5 ar5 vss {cwire}
Cw_xr5 xr5 vss {cwire}
Cw_yr5 yr5 vss {cwire}
Cw_br5 br5 vss {cwire}
Cw_cr5 cr5 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_ar4 ar4 vss {cwire}
Cw_xr4 xr4 vss {cwire}
Cw_yr4 yr4 vss {cwire}
Cw_br4 br4 vss {cwire}
Cw_cr4 cr4 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_ar3 ar3 vss {cwire}
Cw_xr3 xr3 vss {cwire}
Cw_yr3 yr3 vss {cwire}
Cw_br3 br3 vss {cwire}
Cw_cr3 cr3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_ar2 ar2 vss {cwire}
Cw_xr2 xr2 vss {cwire}
Cw_yr2 yr2 vss {cwire}
Cw_br2 br2 vss {cwire}
Cw_cr2 cr2 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_ar1 ar1 vss {cwire}
Cw_xr1 xr1 vss {cwire}
Cw_yr1 yr1 vss {cwire}
Cw_br1 br1 vss {cwire}
Cw_cr1 cr1 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_ar0 ar0 vss {cwire}
Cw_xr0 xr0 vss {cwire}
Cw_yr0 yr0 vss {cwire}
Cw_br0 br0 vss {cwire}
Cw_cr0 cr0 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_q0 q0 vss {cwire}
.ends dtc
