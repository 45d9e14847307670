* Divide-by-2 slave latch at balance
.include corner.sp

* clock held with clkp high
vclkp clkp 0 {vdd}
vclkn clkn 0 0

* device under test
vdiv vdiv 0 {vdd}
xdiv clkp clkn qp qn vdiv 0 div2_cml
cw_qp qp 0 {cwire}
cw_qn qn 0 {cwire}

* hold and sample devices on the slave's drain node
.control
op
let gm_hold = @n.xdiv.nsh1[gm]
let gds_hold = @n.xdiv.nsh1[gds]
let gds_sample = @n.xdiv.nss1[gds]
let ids_node = @n.xdiv.nsh1[ids] + @n.xdiv.nss1[ids]
let v_plus = v(qp)
let v_minus = v(qn)
let v_supply = v(vdiv)
let v_out = v(qp)
print gm_hold gds_hold gds_sample ids_node v_plus v_minus v_supply v_out
echo RUN_COMPLETE
.endc
.end
