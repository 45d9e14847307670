* Inverter with a step at its input
.include corner.sp
.param fins=2
.param level=0.5
vdd vdd 0 {vdd}
vin in 0 {level*vdd}
xinv in out vdd 0 inverter
cload out 0 {1f*cscale}
.tran 1p 100p
.control
run
wrdata inverter.dat v(out)
echo RUN_COMPLETE
.endc
.end
