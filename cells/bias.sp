* Pump bias
.subckt bias en vsel1 vsel0 nbias vset vdd vss

* vset ladder
* 2.8k in all, 175 uW at tt, for a 1.3k source with the switches at ss_hot
R1 vdd tap64 {1.008k*rscale}
R2 tap64 tap50 {0.392k*rscale}
R3 tap50 tap36 {0.392k*rscale}
R4 tap36 vss {1.008k*rscale}

* tap decoder
* 4 fins: drive the wide tap switches
Nsel1p vsel1b vsel1 vdd vdd pmos_lvt nfin=4
Nsel1n vsel1b vsel1 vss vss nmos_lvt nfin=4
Nmidp1 midx vsel1 vdd vdd pmos_lvt nfin=2
Nmidp2 selmid vsel0 midx vdd pmos_lvt nfin=2
Nmidn1 selmid vsel1 vss vss nmos_lvt nfin=1
Nmidn2 selmid vsel0 vss vss nmos_lvt nfin=1
Nmidbp selmidb selmid vdd vdd pmos_lvt nfin=4
Nmidbn selmidb selmid vss vss nmos_lvt nfin=4

* tap switches
* Wide, because their gates see 0.24 to 0.45 V of overdrive. Each is under 100 ohm at ss_hot.
Nhigh vset vsel1b tap64 vdd pmos_lvt nfin=256
Nmid1 vset selmid tap50 vss nmos_lvt nfin=128
Nmid2 vset selmidb tap50 vdd pmos_lvt nfin=128
* series pair decodes vsel = 1, twice as wide for the same resistance
Nlow1 vset vsel0 lowx vss nmos_lvt nfin=384
Nlow2 lowx vsel1b tap36 vss nmos_lvt nfin=384

* error amplifier
* The tail is fed from a resistor, so the loop starts by itself. en low removes the tail
* current and turns the reference off (nbias falls to vss); the ladder stays on for preset.
Rtail vdd ntail {100k*rscale}
Ntail0 ntail ntail tailx vss nmos_lvt nfin=1
Nen tailx en vss vss nmos_lvt nfin=2
Ntail1 amptail ntail vss vss nmos_lvt nfin=1
Nina ampdiode sense amptail vss nmos_lvt nfin=2
Ninb pgate tap64 amptail vss nmos_lvt nfin=2
Nload1 ampdiode ampdiode vdd vdd pmos_lvt nfin=1
Nload2 pgate ampdiode vdd vdd pmos_lvt nfin=1
Noff pgate en vdd vdd pmos_lvt nfin=1
Ccomp pgate vdd {50f*cscale}

* reference current
* 0.64 vdd across Rref gives 6.5 uA, proportional to vdd/R as the filter's R
Nvi1 vix pgate vdd vdd pmos_lvt nfin=4
Nvi2 sense pgate vix vdd pmos_lvt nfin=4
Rref sense vss {68.5k*rscale}
Ncopy1 cpx pgate vdd vdd pmos_lvt nfin=4
Ncopy2 nbias pgate cpx vdd pmos_lvt nfin=4

* nbias diode
* 2 fins, stacked and with an on switch below, copy one DAC bit of the pump at 3.3 uA per fin
Ndio1 nbias nbias diox vss nmos_lvt nfin=2
Ndio2 diox nbias dioy vss nmos_lvt nfin=2
Ndio3 dioy vdd vss vss nmos_lvt nfin=2

* wire load
Cw_tap64 tap64 vss {cwire}
Cw_tap50 tap50 vss {cwire}
Cw_tap36 tap36 vss {cwire}
Cw_vsel1b vsel1b vss {cwire}
Cw_midx midx vss {cwire}
Cw_selmid selmid vss {cwire}
Cw_selmidb selmidb vss {cwire}
Cw_lowx lowx vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_tailx tailx vss {cwire}
Cw_amptail amptail vss {cwire}
Cw_ampdiode ampdiode vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_vix vix vss {cwire}
Cw_sense sense vss {cwire}
Cw_cpx cpx vss {cwire}
Cw_diox diox vss {cwire}
Cw_dioy dioy vss {cwire}
.ends bias
