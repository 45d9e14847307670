* Ring noise: device noise with the ring nodes held at bias points of the cycle
.include corner.sp
* The bench writes vctrl, the band bits, the holding levels and the compose line of bias points.
* Every operating point here starts from a singular matrix, so the deck goes straight to
* gmin stepping. KLU breaks .noise, so the deck names the sparse solver.
.options method=trap vntol=1e-8 noopiter sparse

* supply, control and band bits
vdd vdd 0 {vdd}
vctrl vctrl 0 0.34547
vband6 band6 0 0
vband5 band5 0 0
vband4 band4 0 0.7
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0.7
vband0 band0 0 0
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 ring_vco

* Ring nodes held by sources, each group's current sensed on its own source. A device between
* two held nodes counts at both, as independent sources, which overstates its share. The loads
* are left out, because with the ring nodes held they add nothing and make every operating
* point hard to find.
vhold_a1 xring.a1 0 0.585270135
vhold_a2 xring.a2 0 0.0125213211
vhold_outp outp 0 0.630286602
vhold_b1 xring.b1 0 0.0787365094
vhold_b2 xring.b2 0 0.659603588
vhold_outn outn 0 0.0255933928
vhold_vgnd xring.vgnd 0 0.0210249827
vhold_vdl xring.vdl 0 0.650247255
hsense_a1 sense_a1 0 vhold_a1 1
hsense_outp sense_outp 0 vhold_outp 1
hsense_vgnd sense_vgnd 0 vhold_vgnd 1
hsense_vdl sense_vdl 0 vhold_vdl 1

* noise input, the one source with an AC value
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

.control
set wr_singlescale
set wr_vecnames

* bias points in nines: the sensed set (0 a1, 1 outp, 2 vgnd and vdl), then the held
* levels of a1, a2, outp, b1, b2, outn, vgnd and vdl (V)
compose points values 0 0.585270135 0.0125213211 0.630286602 0.0787365094 0.659603588 0.0255933928 0.0210249827 0.650247255 2 0.425342487 0.00811582065 0.671362084 0.194573976 0.668025384 0.0087106221 0.0205248117 0.65352541

* Hold the nodes at each point and run .noise once a sensed node. Each run's plots are
* dropped once its density is written, so every run's density is plot noise1 and the loop's
* vectors stay in the const plot, where a lookup need not search the earlier runs.
let point = 0
let counts = vector(3) * 0
while point < length(points) / 9
let base = 9 * point
let kind = points[base]
alter vhold_a1 dc = points[base + 1]
alter vhold_a2 dc = points[base + 2]
alter vhold_outp dc = points[base + 3]
alter vhold_b1 dc = points[base + 4]
alter vhold_b2 dc = points[base + 5]
alter vhold_outn dc = points[base + 6]
alter vhold_vgnd dc = points[base + 7]
alter vhold_vdl dc = points[base + 8]
let index = counts[kind]
if index < 10
set number = "0$&index"
else
set number = "$&index"
end
if kind = 0
noise v(sense_a1) vnoisein dec 10 1k 1g 1
setplot noise1
wrdata ring_noise_a1{$number}_a1.dat onoise_spectrum onoise_n.xring.nna0_1overf onoise_n.xring.npa0_1overf onoise_n.xring.nxnb1_1overf onoise_n.xring.nxpb1_1overf
destroy all
setplot const
end
if kind = 1
noise v(sense_outp) vnoisein dec 10 1k 1g 1
setplot noise1
wrdata ring_noise_outp{$number}_outp.dat onoise_spectrum onoise_n.xring.nna2_1overf onoise_n.xring.npa2_1overf onoise_n.xring.nxnoutn_1overf onoise_n.xring.nxpoutn_1overf
destroy all
setplot const
end
if kind = 2
noise v(sense_vgnd) vnoisein dec 10 1k 1g 1
setplot noise1
wrdata ring_noise_supply{$number}_vgnd.dat onoise_spectrum onoise_n.xring.nctl_1overf onoise_n.xring.nna0_1overf onoise_n.xring.nna1_1overf onoise_n.xring.nna2_1overf onoise_n.xring.nnb0_1overf onoise_n.xring.nnb1_1overf onoise_n.xring.nnb2_1overf onoise_n.xring.non_1overf
destroy all
setplot const
noise v(sense_vdl) vnoisein dec 10 1k 1g 1
setplot noise1
wrdata ring_noise_supply{$number}_vdl.dat onoise_spectrum onoise_n.xring.nhctl_1overf onoise_n.xring.nhon_1overf onoise_n.xring.nxpa1_1overf onoise_n.xring.nxpa2_1overf onoise_n.xring.nxpb1_1overf onoise_n.xring.nxpb2_1overf onoise_n.xring.nxpoutn_1overf onoise_n.xring.nxpoutp_1overf
destroy all
setplot const
end
let counts[kind] = index + 1
let point = point + 1
end
echo RUN_COMPLETE
.endc
.end
