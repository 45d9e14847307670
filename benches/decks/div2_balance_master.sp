* Divide-by-2 master latch at balance
.include corner.sp

* clock held with clkn high
vclkp clkp 0 0
vclkn clkn 0 {vdd}

* device under test
vdiv vdiv 0 {vdd}
xdiv clkp clkn qp qn vdiv 0 div2_cml
cw_qp qp 0 {cwire}
cw_qn qn 0 {cwire}

* hold and sample devices on the master's drain node
.control
op
let gm_hold = @n.xdiv.nmh1[gm]
let gds_hold = @n.xdiv.nmh1[gds]
let gds_sample = @n.xdiv.nms1[gds]
let ids_node = @n.xdiv.nmh1[ids] + @n.xdiv.nms1[ids]
let v_plus = v(xdiv.mp)
let v_minus = v(xdiv.mn)
let v_supply = v(vdiv)
let v_out = v(qp)
print gm_hold gds_hold gds_sample ids_node v_plus v_minus v_supply v_out
echo RUN_COMPLETE
.endc
.end
