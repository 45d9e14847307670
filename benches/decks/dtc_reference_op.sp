* Converter ramp source operating point
.include corner.sp
* The whole converter's operating point does not converge, because its flip-flops leave nodes
* that only off devices touch, so the ramp source runs alone with its stack idle.

* supply
Vdd vdd 0 {vdd}

* ramp source with the switch off, so the stack holds its drain at ground
Xsource 0 vdd 0 dtc_ramp_source

.control
op
print v(xsource.gate)
echo RUN_COMPLETE
.endc
.end
