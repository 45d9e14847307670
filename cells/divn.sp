* Programmable divider
.subckt divn clk m3 m2 m1 m0 carry preset fb vdd vss

* clock buffer
* devices are 1 fin, the minimum, unless noted: the divider still counts at 9.9 GHz at ss_hot
* 3 fins: drives the clock gates of seven flip-flops with sharp edges
Nckb_p clkb clk vdd vdd pmos_lvt nfin=1
Nckb_n clkb clk vss vss nmos_lvt nfin=1
Nck_p ck clkb vdd vdd pmos_lvt nfin=3
Nck_n ck clkb vss vss nmos_lvt nfin=3

* state flip-flops, true single-phase clock, output f is the inverse of d
* the down count runs from M to 1 (to 0 with the carry) and loads m on the edge after the last state
* 2 fins on the middle stage: it must discharge y before the output stage glitches
N0a a0 d0 vdd vdd pmos_lvt nfin=1
N0b x0 ck a0 vdd pmos_lvt nfin=1
N0c x0 d0 vss vss nmos_lvt nfin=1
N0d y0 ck vdd vdd pmos_lvt nfin=1
N0e y0 x0 b0 vss nmos_lvt nfin=2
N0f b0 ck vss vss nmos_lvt nfin=2
N0g f0 y0 vdd vdd pmos_lvt nfin=1
N0h f0 y0 c0 vss nmos_lvt nfin=1
N0i c0 ck vss vss nmos_lvt nfin=1

N1a a1 d1 vdd vdd pmos_lvt nfin=1
N1b x1 ck a1 vdd pmos_lvt nfin=1
N1c x1 d1 vss vss nmos_lvt nfin=1
N1d y1 ck vdd vdd pmos_lvt nfin=1
N1e y1 x1 b1 vss nmos_lvt nfin=2
N1f b1 ck vss vss nmos_lvt nfin=2
N1g f1 y1 vdd vdd pmos_lvt nfin=1
N1h f1 y1 c1 vss nmos_lvt nfin=1
N1i c1 ck vss vss nmos_lvt nfin=1

N2a a2 d2 vdd vdd pmos_lvt nfin=1
N2b x2 ck a2 vdd pmos_lvt nfin=1
N2c x2 d2 vss vss nmos_lvt nfin=1
N2d y2 ck vdd vdd pmos_lvt nfin=1
N2e y2 x2 b2 vss nmos_lvt nfin=2
N2f b2 ck vss vss nmos_lvt nfin=2
N2g f2 y2 vdd vdd pmos_lvt nfin=1
N2h f2 y2 c2 vss nmos_lvt nfin=1
N2i c2 ck vss vss nmos_lvt nfin=1

N3a a3 d3 vdd vdd pmos_lvt nfin=1
N3b x3 ck a3 vdd pmos_lvt nfin=1
N3c x3 d3 vss vss nmos_lvt nfin=1
N3d y3 ck vdd vdd pmos_lvt nfin=1
N3e y3 x3 b3 vss nmos_lvt nfin=2
N3f b3 ck vss vss nmos_lvt nfin=2
N3g f3 y3 vdd vdd pmos_lvt nfin=1
N3h f3 y3 c3 vss nmos_lvt nfin=1
N3i c3 ck vss vss nmos_lvt nfin=1

* static state bits
Nq0_p q0 f0 vdd vdd pmos_lvt nfin=1
Nq0_n q0 f0 vss vss nmos_lvt nfin=1
Nqb0_p qb0 q0 vdd vdd pmos_lvt nfin=1
Nqb0_n qb0 q0 vss vss nmos_lvt nfin=1
Nq1_p q1 f1 vdd vdd pmos_lvt nfin=1
Nq1_n q1 f1 vss vss nmos_lvt nfin=1
Nqb1_p qb1 q1 vdd vdd pmos_lvt nfin=1
Nqb1_n qb1 q1 vss vss nmos_lvt nfin=1
Nq2_p q2 f2 vdd vdd pmos_lvt nfin=1
Nq2_n q2 f2 vss vss nmos_lvt nfin=1
Nqb2_p qb2 q2 vdd vdd pmos_lvt nfin=1
Nqb2_n qb2 q2 vss vss nmos_lvt nfin=1
Nq3_p q3 f3 vdd vdd pmos_lvt nfin=1
Nq3_n q3 f3 vss vss nmos_lvt nfin=1
Nqb3_p qb3 q3 vdd vdd pmos_lvt nfin=1
Nqb3_n qb3 q3 vss vss nmos_lvt nfin=1

* borrows: bit 2 toggles when bits 1 and 0 are low, bit 3 when bits 2 to 0 are
Nz2a z2a q1 vdd vdd pmos_lvt nfin=1
Nz2b borrow2 q0 z2a vdd pmos_lvt nfin=1
Nz2c borrow2 q1 vss vss nmos_lvt nfin=1
Nz2d borrow2 q0 vss vss nmos_lvt nfin=1
Nz2e borrow2b borrow2 vdd vdd pmos_lvt nfin=1
Nz2f borrow2b borrow2 vss vss nmos_lvt nfin=1
Nz3a z3a q2 vdd vdd pmos_lvt nfin=1
Nz3b borrow3 borrow2b z3a vdd pmos_lvt nfin=1
Nz3c borrow3 q2 vss vss nmos_lvt nfin=1
Nz3d borrow3 borrow2b vss vss nmos_lvt nfin=1
Nz3e borrow3b borrow3 vdd vdd pmos_lvt nfin=1
Nz3f borrow3b borrow3 vss vss nmos_lvt nfin=1

* decrement
Nx1a dec1 q0 q1 vss nmos_lvt nfin=1
Nx1b dec1 qb0 q1 vdd pmos_lvt nfin=1
Nx1c dec1 qb0 qb1 vss nmos_lvt nfin=1
Nx1d dec1 q0 qb1 vdd pmos_lvt nfin=1
Nx2a dec2 borrow2 qb2 vss nmos_lvt nfin=1
Nx2b dec2 borrow2b qb2 vdd pmos_lvt nfin=1
Nx2c dec2 borrow2b q2 vss nmos_lvt nfin=1
Nx2d dec2 borrow2 q2 vdd pmos_lvt nfin=1
Nx3a dec3 borrow3 qb3 vss nmos_lvt nfin=1
Nx3b dec3 borrow3b qb3 vdd pmos_lvt nfin=1
Nx3c dec3 borrow3b q3 vss nmos_lvt nfin=1
Nx3d dec3 borrow3 q3 vdd pmos_lvt nfin=1

* preset retiming
* Preset is asynchronous to the clock, so its fall is sampled here before it
* reaches the load, and the state flip-flops never see m change inside their
* aperture. Its rise still loads at once through the load gate. The first fb
* edge after the fall comes M + 1 clock edges later.
Nra ar preset vdd vdd pmos_lvt nfin=1
Nrb xr ck ar vdd pmos_lvt nfin=1
Nrc xr preset vss vss nmos_lvt nfin=1
Nrd yr ck vdd vdd pmos_lvt nfin=1
Nre yr xr br vss nmos_lvt nfin=1
Nrf br ck vss vss nmos_lvt nfin=1
Nrg fr yr vdd vdd pmos_lvt nfin=1
Nrh fr yr cr vss nmos_lvt nfin=1
Nri cr ck vss vss nmos_lvt nfin=1
Nheld_p held fr vdd vdd pmos_lvt nfin=1
Nheld_n held fr vss vss nmos_lvt nfin=1

* terminal count and load
* last is state 1 without the carry and state 0 with it (state 0 is terminal in any case,
* so a power-up count of 0 loads at once)
* preset or its retimed copy loads m on every edge, so the count waits at M with fb low
* late (state 1 with the carry) is built from qb0, because q0 heads the borrow chain and
* any load on it costs the divider its top speed
Nlate_a late_up qb0 vdd vdd pmos_lvt nfin=1
Nlate_b late extendb late_up vdd pmos_lvt nfin=1
Nlate_c late qb0 vss vss nmos_lvt nfin=1
Nlate_d late extendb vss vss nmos_lvt nfin=1
* four PMOS in series: 2 fins each to keep the rising edge of last fast
Nt1 t1 late vdd vdd pmos_lvt nfin=2
Nt2 t2 q1 t1 vdd pmos_lvt nfin=2
Nt3 t3 q2 t2 vdd pmos_lvt nfin=2
Nt4 last q3 t3 vdd pmos_lvt nfin=2
Nt5 last late vss vss nmos_lvt nfin=1
Nt6 last q1 vss vss nmos_lvt nfin=1
Nt7 last q2 vss vss nmos_lvt nfin=1
Nt8 last q3 vss vss nmos_lvt nfin=1
* last sits next to the output, so the release of a terminal-count load stays fast
Nl1 l1 preset vdd vdd pmos_lvt nfin=2
Nl0 l0 held l1 vdd pmos_lvt nfin=2
Nl2 loadb last l0 vdd pmos_lvt nfin=2
Nl3 loadb preset vss vss nmos_lvt nfin=1
Nl7 loadb held vss vss nmos_lvt nfin=1
Nl4 loadb last vss vss nmos_lvt nfin=1
Nl5 load loadb vdd vdd pmos_lvt nfin=2
Nl6 load loadb vss vss nmos_lvt nfin=2

* next state: m on load, else the decrement
Nd0a d0 load m0 vss nmos_lvt nfin=1
Nd0b d0 loadb m0 vdd pmos_lvt nfin=1
Nd0c d0 loadb qb0 vss nmos_lvt nfin=1
Nd0d d0 load qb0 vdd pmos_lvt nfin=1
Nd1a d1 load m1 vss nmos_lvt nfin=1
Nd1b d1 loadb m1 vdd pmos_lvt nfin=1
Nd1c d1 loadb dec1 vss nmos_lvt nfin=1
Nd1d d1 load dec1 vdd pmos_lvt nfin=1
Nd2a d2 load m2 vss nmos_lvt nfin=1
Nd2b d2 loadb m2 vdd pmos_lvt nfin=1
Nd2c d2 loadb dec2 vss nmos_lvt nfin=1
Nd2d d2 load dec2 vdd pmos_lvt nfin=1
Nd3a d3 load m3 vss nmos_lvt nfin=1
Nd3b d3 loadb m3 vdd pmos_lvt nfin=1
Nd3c d3 loadb dec3 vss nmos_lvt nfin=1
Nd3d d3 load dec3 vdd pmos_lvt nfin=1

* carry bit, taken with m at every load
* A carry that changes inside the load's aperture resolves to 0 or 1 within the
* following count, so the period is m or m + 1 and never a third length.
N5a a5 d5 vdd vdd pmos_lvt nfin=1
N5b x5 ck a5 vdd pmos_lvt nfin=1
N5c x5 d5 vss vss nmos_lvt nfin=1
N5d y5 ck vdd vdd pmos_lvt nfin=1
N5e y5 x5 b5 vss nmos_lvt nfin=2
N5f b5 ck vss vss nmos_lvt nfin=2
N5g f5 y5 vdd vdd pmos_lvt nfin=1
N5h f5 y5 c5 vss nmos_lvt nfin=1
N5i c5 ck vss vss nmos_lvt nfin=1
Nextend_p extend f5 vdd vdd pmos_lvt nfin=1
Nextend_n extend f5 vss vss nmos_lvt nfin=1
Nextendb_p extendb extend vdd vdd pmos_lvt nfin=1
Nextendb_n extendb extend vss vss nmos_lvt nfin=1
Nd5a d5 load carry vss nmos_lvt nfin=1
Nd5b d5 loadb carry vdd pmos_lvt nfin=1
Nd5c d5 loadb extend vss nmos_lvt nfin=1
Nd5d d5 load extend vdd pmos_lvt nfin=1

* output flip-flop: fb is high for the cycle after the last state
N4a a4 last vdd vdd pmos_lvt nfin=1
N4b x4 ck a4 vdd pmos_lvt nfin=1
N4c x4 last vss vss nmos_lvt nfin=1
N4d y4 ck vdd vdd pmos_lvt nfin=1
N4e y4 x4 b4 vss nmos_lvt nfin=2
N4f b4 ck vss vss nmos_lvt nfin=2
N4g f4 y4 vdd vdd pmos_lvt nfin=1
N4h f4 y4 c4 vss nmos_lvt nfin=1
N4i c4 ck vss vss nmos_lvt nfin=1
* 2-fin pull-up drives the PFD clock input; the 1-fin pull-down slows the fall so fb stays high a full cycle
Nfb_p fb f4 vdd vdd pmos_lvt nfin=2
Nfb_n fb f4 vss vss nmos_lvt nfin=1

* wire load
Cw_clkb clkb vss {cwire}
Cw_ck ck vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_z2a z2a vss {cwire}
Cw_borrow2 borrow2 vss {cwire}
Cw_borrow2b borrow2b vss {cwire}
Cw_z3a z3a vss {cwire}
Cw_borrow3 borrow3 vss {cwire}
Cw_borrow3b borrow3b vss {cwire}
Cw_dec1 dec1 vss {cwire}
Cw_dec2 dec2 vss {cwire}
Cw_dec3 dec3 vss {cwire}
Cw_late_up late_up vss {cwire}
Cw_late late vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_last last vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_ar ar vss {cwire}
Cw_xr xr vss {cwire}
Cw_yr yr vss {cwire}
Cw_br br vss {cwire}
Cw_fr fr vss {cwire}
Cw_cr cr vss {cwire}
Cw_held held vss {cwire}
Cw_loadb loadb vss {cwire}
Cw_load load vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_extend extend vss {cwire}
Cw_extendb extendb vss {cwire}
.ends divn
