* Output buffer
.subckt out_buffer in out vdd vss
* 1 fin: the least load on the ring node
Np1 stage1 in vdd vdd pmos_lvt nfin=1
Nn1 stage1 in vss vss nmos_lvt nfin=1
* taper of 4 a stage
Np2 stage2 stage1 vdd vdd pmos_lvt nfin=4
Nn2 stage2 stage1 vss vss nmos_lvt nfin=4
* 16 fins: 30 ps rise and 24 ps fall (10 to 90%) into the 20 fF ADC clock load at tt
Np3 out stage2 vdd vdd pmos_lvt nfin=16
Nn3 out stage2 vss vss nmos_lvt nfin=16

* wire load
Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
.ends out_buffer
