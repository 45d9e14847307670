* Ring output stage at half swing
.include corner.sp

* supply and half-swing drains
vdd vdd 0 {vdd}
vhalfn dn 0 {vdd/2}
vhalfp dp 0 {vdd/2}

* output inverter devices of the ring, each fully on
Nn dn vdd 0 0 nmos_lvt nfin=12
Np dp 0 vdd vdd pmos_lvt nfin=12

.control
op
let r_pull_down = v(dn) / (-i(vhalfn))
let r_pull_up = (v(vdd) - v(dp)) / i(vhalfp)
print r_pull_down r_pull_up
echo RUN_COMPLETE
.endc
.end
