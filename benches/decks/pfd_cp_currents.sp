* PFD and charge pump: UP, DN and idle currents over the vctrl window
.include corner.sp
* The bench writes the compose line (vdd and trim codes) and the dc sweep for its corner.
* chgtol far below the default, because node charges here are near 1e-16 C
.options method=trap chgtol=1e-17

* supply, bias controls and trim bits (the loop sets the bits)
vsupply vdd 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 0
vpreset preset 0 0.0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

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

* static switch gates and vctrl held by a source
venable en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vctrl vctrl 0 {0.5*vdd}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* The supply level (V) comes first, then the trim codes to measure. The alters take vdd from
* here as a plain number, because a brace value such as {vdd} lands one rounding step off.
compose settings values 0.7 1 4 5 8 11 16 22 31
let supply = settings[0]

* Sweep vctrl over the window (0.36, 0.50 and 0.64 vdd) for each code and switch state. Each
* sweep's plot is dropped once printed, so the loop's vectors stay in the const plot.
let entry = 1
while entry < length(settings)
let code = settings[entry]
alter vtrim0 dc = supply * (code - 2 * floor(code / 2))
alter vtrim1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
let state = 0
foreach name up dn idle
let up_on = state eq 0
let dn_on = state eq 1
alter vup dc = up_on * supply
alter vupb dc = (1 - up_on) * supply
alter vdn dc = dn_on * supply
alter vdnb dc = (1 - dn_on) * supply
* The stop lies a little past the last point, so the sweep ends on it.
dc vctrl 0.252 0.448098 0.098
let point = 0
while point < length(v(vctrl))
set figure = i_{$name}_{$&code}_{$&point}
let {$figure} = i(vctrl)[point]
let v_{$figure} = v(vctrl)[point]
print {$figure} v_{$figure}
let point = point + 1
end
destroy all
setplot const
let state = state + 1
end
let entry = entry + 1
end

echo RUN_COMPLETE
.endc
.end
