* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss
* Each side is AC coupled into an inverter biased at its own trip point. The
* cross-coupled pair averages the two sides, so the output edges follow the
* differential crossing rather than the slower edge of either input.

* input coupling
* 50f with 100k: the first stage gain of about 17 divides the bias resistor, so the
* corner sits near 0.6 GHz. Between edges each side settles back to its own trip
* point, which cancels its offset, and the cross-coupled pair holds the state down to
* the lowest output of 0.6 GHz.
Cinp inp gp {50f*cscale}
Cinn inn gn {50f*cscale}
Rbp ap gp {100k*rscale}
Rbn an gn {100k*rscale}

* self-biased first stage
* 4 fins here and in the next stage: halves the mismatch shift of duty against 1 fin
Np1 ap gp vdd vdd pmos_lvt nfin=4
Nn1 ap gp vss vss nmos_lvt nfin=4
Np2 an gn vdd vdd pmos_lvt nfin=4
Nn2 an gn vss vss nmos_lvt nfin=4

* second stage with cross-coupled pair
Np3 bp ap vdd vdd pmos_lvt nfin=4
Nn3 bp ap vss vss nmos_lvt nfin=4
Np4 bn an vdd vdd pmos_lvt nfin=4
Nn4 bn an vss vss nmos_lvt nfin=4
* 4 fins: as strong as the stage it joins, so both sides set the edge
Np5 bp bn vdd vdd pmos_lvt nfin=4
Nn5 bp bn vss vss nmos_lvt nfin=4
Np6 bn bp vdd vdd pmos_lvt nfin=4
Nn6 bn bp vss vss nmos_lvt nfin=4

* output driver and its dummy
* 9 and 6 fins: about 4 fF of divider and counter clock pins. The pull-up is made
* strong to centre the duty shift over the corners, because with 7 fins the output
* already lost 0.36 points of duty at ss_hot before any mismatch.
Np7 out bn vdd vdd pmos_lvt nfin=9
Nn7 out bn vss vss nmos_lvt nfin=6
Np8 dummy bp vdd vdd pmos_lvt nfin=9
Nn8 dummy bp vss vss nmos_lvt nfin=6

* wire load
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_dummy dummy vss {cwire}
.ends cml2cmos
