* Converter ramp noise at one bias point
.include corner.sp
* The bench writes the code levels, go, the hold level and resistance at its corner's vdd.
* Without a clock the flip-flops leave nodes that only off devices touch, and the operating
* point does not converge, so every node gets a 1 Gohm shunt.
.options rshunt=1e9

* supply, clock, input and select held low
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vin in 0 0
Vsel sel_q 0 0

* code bits
Vq9 q9 0 0
Vq8 q8 0 0
Vq7 q7 0 0
Vq6 q6 0 0
Vq5 q5 0 0
Vq4 q4 0 0
Vq3 q3 0 0
Vq2 q2 0 0
Vq1 q1 0 0
Vq0 q0 0 0

* converter without its register
Xcore in clk sel_q q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 out vdd 0 dtc_core
Cw_out out 0 {cwire}

* The operating point stops at some corners unless it starts from the ramp source's own
* operating point, which the bench writes here.
.nodeset v(xcore.xsource.gate)=0.4 v(xcore.xsource.servo)=0.4

* Go held high starts the ramp's current and turns the precharge off. The ramp node is held
* at a bias point through the noise input, whose current is then the ramp's noise. With go
* low and the hold resistance raised, the precharged node is free and its voltage noise is read.
Vgo xcore.go 0 0.7
Vhold xcore.ramp hold dc 0.6 ac 1
Rhold hold 0 1e-3 noisy=0
Hsense sense 0 Vhold 1

.control
set wr_singlescale
set wr_vecnames
op
print i(vhold)
noise v(sense) vhold dec 20 1k 100g
setplot noise1
wrdata dtc_noise.dat onoise_spectrum
echo RUN_COMPLETE
.endc
.end
