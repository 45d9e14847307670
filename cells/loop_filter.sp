* Loop filter
.subckt loop_filter vctrl vc1 vss
* zero at 1.3 MHz, below fc = 6.9 MHz at code 11
R1 vctrl vc1 {8k*rscale}
C1 vc1 vss {15p*cscale}
* ripple pole near 40 MHz
C2 vctrl vss {0.5p*cscale}
.ends loop_filter
