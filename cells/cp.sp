* Charge pump
.subckt cp up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias preset vset vc1 vctrl vdd vss

* preset switch onto C1
* 4 fins: drives the 192-fin switch in under 100 ps
Npresetbp presetb preset vdd vdd pmos_lvt nfin=4
Npresetbn presetb preset vss vss nmos_lvt nfin=4
* 192 fins: about 130 ohm at ss_hot, keeping the source with the ladder under 1.3k
Npresetn vset preset vc1 vss nmos_lvt nfin=192
Npresetp vset presetb vc1 vdd pmos_lvt nfin=192

* trim DAC
* stacks of two for length, 3.3 uA per fin at the bias cell's nbias
* trim switches below the stacks keep each bit at the same current density
Ndac0a pbias nbias dac0x vss nmos_lvt nfin=1
Ndac0b dac0x nbias dac0 vss nmos_lvt nfin=1
Ntrim0 dac0 trim0 vss vss nmos_lvt nfin=1
Ndac1a pbias nbias dac1x vss nmos_lvt nfin=2
Ndac1b dac1x nbias dac1 vss nmos_lvt nfin=2
Ntrim1 dac1 trim1 vss vss nmos_lvt nfin=2
Ndac2a pbias nbias dac2x vss nmos_lvt nfin=4
Ndac2b dac2x nbias dac2 vss nmos_lvt nfin=4
Ntrim2 dac2 trim2 vss vss nmos_lvt nfin=4
Ndac3a pbias nbias dac3x vss nmos_lvt nfin=8
Ndac3b dac3x nbias dac3 vss nmos_lvt nfin=8
Ntrim3 dac3 trim3 vss vss nmos_lvt nfin=8
Ndac4a pbias nbias dac4x vss nmos_lvt nfin=16
Ndac4b dac4x nbias dac4 vss nmos_lvt nfin=16
Ntrim4 dac4 trim4 vss vss nmos_lvt nfin=16

* dump node on vset under preset
* The pump keeps running under preset with both currents in the dump node and the replica
* loop settled, so the first cycles after release carry the right charge.
* 1 fin: carries only the UP and DN difference
Ndumphold dump preset vset vss nmos_lvt nfin=1

* UP source
* 48 fins a stack device: near threshold at code 31, leaving 0.2 V for the source at the window top
Npd1 pdx pbias vdd vdd pmos_lvt nfin=48
Npd2 pbias pbias pdx vdd pmos_lvt nfin=48
Nup1 upx pbias vdd vdd pmos_lvt nfin=48
Nup2 upsrc pbias upx vdd pmos_lvt nfin=48
* 8 fins: trades the switch charge at code 1 against the drop at code 31
Nupout vctrl upb upsrc vdd pmos_lvt nfin=8
Nupdump dump up upsrc vdd pmos_lvt nfin=8

* DN source
Ndnout vctrl dn dnsrc vss nmos_lvt nfin=8
* 11 fins against Nupdump's 8: evens the charge that the two dump switches leave on their source nodes as they open, which the output switches then pass to vctrl
Ndndump dump dnb dnsrc vss nmos_lvt nfin=11
Ndn1 dnsrc ndn dnx vss nmos_lvt nfin=48
Ndn2 dnx ndn vss vss nmos_lvt nfin=48

* replica at a quarter of the output
Nrepp1 reppx pbias vdd vdd pmos_lvt nfin=12
Nrepp2 repps pbias reppx vdd pmos_lvt nfin=12
Nrepps rep vss repps vdd pmos_lvt nfin=2
Nrepns rep vdd repns vss nmos_lvt nfin=2
Nrepn1 repns ndn repnx vss nmos_lvt nfin=12
Nrepn2 repnx ndn vss vss nmos_lvt nfin=12

* balance amplifier
* It sets ndn so that the replica midpoint equals vctrl, which makes DN equal to UP there.
* The tail runs from pbias at a sixteenth of the pump current. A fixed tail made the replica
* loop unstable at code 1, where the Miller zero fell below its crossover.
Natail1 atailx pbias vdd vdd pmos_lvt nfin=3
Natail2 atail pbias atailx vdd pmos_lvt nfin=3
Nina adiode rep atail vdd pmos_lvt nfin=8
Ninb ndn vctrl atail vdd pmos_lvt nfin=8
Naload1 adiode adiode vss vss nmos_lvt nfin=2
Naload2 ndn adiode vss vss nmos_lvt nfin=2
Cmiller ndn rep {200f*cscale}

* Idle current flows into the dump node, which settles at vctrl because UP and DN match there.
* The capacitor holds it within about 20 mV over a 100 ps unbalanced pulse at code 31.
Cdump dump vss {500f*cscale}

* wire load
Cw_presetb presetb vss {cwire}
Cw_dac0 dac0 vss {cwire}
Cw_dac0x dac0x vss {cwire}
Cw_dac1 dac1 vss {cwire}
Cw_dac1x dac1x vss {cwire}
Cw_dac2 dac2 vss {cwire}
Cw_dac2x dac2x vss {cwire}
Cw_dac3 dac3 vss {cwire}
Cw_dac3x dac3x vss {cwire}
Cw_dac4 dac4 vss {cwire}
Cw_dac4x dac4x vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_pdx pdx vss {cwire}
Cw_upx upx vss {cwire}
Cw_upsrc upsrc vss {cwire}
Cw_dump dump vss {cwire}
Cw_dnsrc dnsrc vss {cwire}
Cw_dnx dnx vss {cwire}
Cw_ndn ndn vss {cwire}
Cw_reppx reppx vss {cwire}
Cw_repps repps vss {cwire}
Cw_rep rep vss {cwire}
Cw_repns repns vss {cwire}
Cw_repnx repnx vss {cwire}
Cw_atailx atailx vss {cwire}
Cw_atail atail vss {cwire}
Cw_adiode adiode vss {cwire}
.ends cp
