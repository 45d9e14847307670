* Loop model: UP, DN and idle pump currents at held vctrl levels
.include corner.sp
* The bench writes the first point's trim bits, the held levels and the compose line of points.
* At the default vntol one pump operating point at ff_cold read DN 6% low, so it converges to 10 nV.
.options method=trap vntol=1e-8

* supply, bias controls and trim code 1
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 0
vpreset preset 0 0
vtrim4 trim4 0 0.0
vtrim3 trim3 0 0.0
vtrim2 trim2 0 0.0
vtrim1 trim1 0 0.0
vtrim0 trim0 0 0.7

* bias, pump and filter
xbias en vsel1 vsel0 nbias vset vdd 0 bias
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd 0 cp
xfilter vctrl vc1 0 loop_filter

* wire loads
cw1 nbias 0 {cwire}
cw2 vset 0 {cwire}
cw3 up 0 {cwire}
cw4 upb 0 {cwire}
cw5 dn 0 {cwire}
cw6 dnb 0 {cwire}
cw7 vc1 0 {cwire}
cw8 vctrl 0 {cwire}

* switches off and vctrl held by a source
vup up 0 0
vupb upb 0 0.7
vdn dn 0 0
vdnb dnb 0 0.7
vctrl vctrl 0 0.35

.control
set wr_singlescale
set wr_vecnames

* The supply level (V) comes first, then the points to measure in threes: trim code, vctrl (V)
* and the level's name tag. The alters take vdd from here as a plain number, because a brace
* value such as {vdd} lands one rounding step off.
compose settings values 0.7 1 0.35 5000 31 0.35 5000
let supply = settings[0]

* Each point's plots are dropped once printed, so the loop's vectors stay in the const plot.
let entry = 0
while entry < (length(settings) - 1) / 3
let code = settings[3 * entry + 1]
let tag = settings[3 * entry + 3]
alter vtrim4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim0 dc = supply * (code - 2 * floor(code / 2))
alter vctrl dc = settings[3 * entry + 2]
let state = 0
foreach name up dn idle
let up_on = state eq 0
let dn_on = state eq 1
alter vup dc = up_on * supply
alter vupb dc = (1 - up_on) * supply
alter vdn dc = dn_on * supply
alter vdnb dc = (1 - dn_on) * supply
op
set figure = {$name}_{$&code}_{$&tag}
let {$figure} = i(vctrl)
print {$figure}
destroy all
setplot const
let state = state + 1
end
let entry = entry + 1
end
echo RUN_COMPLETE
.endc
.end
