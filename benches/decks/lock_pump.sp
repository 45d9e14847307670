* Pump currents into a held vctrl
.include corner.sp

* supply and controls, trim 10 as at the N = 20 preset
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvsel1 vsel1 0 0
vvsel0 vsel0 0 0
vpreset preset 0 0
v_trim0 trim0 0 0
v_trim1 trim1 0 0.7
v_trim2 trim2 0 0
v_trim3 trim3 0 0.7
v_trim4 trim4 0 0

* pump switches, set in turn by the control block
v_up up 0 0
v_upb upb 0 {vdd}
v_dn dn 0 0
v_dnb dnb 0 {vdd}
v_vctrl vctrl 0 0.344814

* blocks and wire loads
xbias en vsel1 vsel0 nbias vset vdd 0 bias
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd 0 cp
xfilter vctrl vc1 0 loop_filter
cw1 nbias 0 {cwire}
cw2 vset 0 {cwire}
cw3 vc1 0 {cwire}
cw4 vctrl 0 {cwire}

* analysis
* the switch levels follow the corner's supply
.csparam supply={vdd}
.control
* UP on
alter v_up dc=supply
alter v_upb dc=0
alter v_dn dc=0
alter v_dnb dc=supply
op
let i_up = i(v_vctrl)
print i_up

* DN on
alter v_up dc=0
alter v_upb dc=supply
alter v_dn dc=supply
alter v_dnb dc=0
op
let i_dn = i(v_vctrl)
print i_dn

* both off
alter v_up dc=0
alter v_upb dc=supply
alter v_dn dc=0
alter v_dnb dc=supply
op
let i_idle = i(v_vctrl)
print i_idle
echo RUN_COMPLETE
.endc
.end
