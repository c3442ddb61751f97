* LL noise at the highest gain

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/summing_amp.spice

* Build each column stage from its schematic parts, because the noise terms are found by device
* name and the extracted stages renumber their devices. The drawn column stage's extracted wiring to
* vss and vdd is added on the column line (78 fF) and the output (242 fF), from signoff extract.
.subckt column_stage pix0 pix1 pix2 pix3 out vref ib sr1 g1 tie vdd vss
xota vref coln out ib vdd vss ota
xnet pix0 pix1 pix2 pix3 coln out sr1 g1 tie vdd vss column_network
cx_coln coln vss 78f
cx_out out vss 242f
.ends column_stage

* Build the summing stage from its schematic parts as well, with the drawn stage's extracted wiring
* to vss, vdd, vref and the bias line on the summing node (201 fF) and the output (608 fF), from
* signoff extract of summing_amp
.subckt summing_stage amp0 amp1 amp2 amp3 out vref ib sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie vdd vss
xota vref sumn out ib vdd vss ota
xnet amp0 amp1 amp2 amp3 sumn out vref sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie vdd vss
+ summing_network
cx_sumn sumn vss 201f
cx_out out vss 608f
.ends summing_stage

* Step gmin down by 2 at most, because the default of 10 took up to 1.8 times the iterations
.option gminfactor=2

* Switch states of one configuration, and the gains of the probes
.param reset_on=1 rs_high=1 sr1_on=1 sr2_on=1 csa_on=0 csb_on=1
.param vaps_set=1.46 follower_gain=0.85 charge_ratio=1.0 column_ratio=1.0 summing_ratio=1.0

* Supplies, references through their source resistance, and the bias current
vvss vss 0 0
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss dc 1.6 ac 1
rvref vref_s vref 50
vvaps vaps_s vss {vaps_set}
rvaps vaps_s vaps 50
vvrst vrst_s vss dc 2.3 ac 1
rvrst vrst_s vrst 50
vvtest vtest_s vss 2.0
rvtest vtest_s vtest 50
iibias ibias vss 10u

* Decoupling of VREF and VAPS
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref4 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref5 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref6 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref7 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps0 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps1 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps2 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps3 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps4 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps5 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps6 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps7 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Bias network
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network

* Column drains at VRST
xdrain0 rd0 vrst vtest dsel vdd vss drain_select
xdrain1 rd1 vrst vtest dsel vdd vss drain_select
xdrain2 rd2 vrst vtest dsel vdd vss drain_select
xdrain3 rd3 vrst vtest dsel vdd vss drain_select
rdsel dsel vss 1k

* Row lines
vrst rst_s vss {(1-reset_on)*vdd}
vrs rs_s vss {rs_high*vdd}
rrst0 rst_s rst0_b 1k
rrs0 rs_s rs0 1k
cw_rst0 rst0_b vss 15f
cw_rs0 rs0 vss 15f
rrst1 rst_s rst1_b 1k
rrs1 rs_s rs1 1k
cw_rst1 rst1_b vss 15f
cw_rs1 rs1 vss 15f
rrst2 rst_s rst2_b 1k
rrs2 rs_s rs2 1k
cw_rst2 rst2_b vss 15f
cw_rs2 rs2 vss 15f
rrst3 rst_s rst3_b 1k
rrs3 rs_s rs3 1k
cw_rst3 rst3_b vss 15f
cw_rs3 rs3 vss 15f

* Pixels with their photodiode junctions
xd0_0 pd0_0 vss ddnwpsub l=12u w=12u
xpix0_0 pd0_0 rdp0_0 rst0_b rs0 vaps vpix pix0_0 vdd vss pixel
xd0_1 pd0_1 vss ddnwpsub l=12u w=12u
xpix0_1 pd0_1 rdp0_1 rst0_b rs0 vaps vpix pix0_1 vdd vss pixel
xd0_2 pd0_2 vss ddnwpsub l=12u w=12u
xpix0_2 pd0_2 rdp0_2 rst0_b rs0 vaps vpix pix0_2 vdd vss pixel
xd0_3 pd0_3 vss ddnwpsub l=12u w=12u
xpix0_3 pd0_3 rdp0_3 rst0_b rs0 vaps vpix pix0_3 vdd vss pixel
xd1_0 pd1_0 vss ddnwpsub l=12u w=12u
xpix1_0 pd1_0 rdp1_0 rst1_b rs1 vaps vpix pix1_0 vdd vss pixel
xd1_1 pd1_1 vss ddnwpsub l=12u w=12u
xpix1_1 pd1_1 rdp1_1 rst1_b rs1 vaps vpix pix1_1 vdd vss pixel
xd1_2 pd1_2 vss ddnwpsub l=12u w=12u
xpix1_2 pd1_2 rdp1_2 rst1_b rs1 vaps vpix pix1_2 vdd vss pixel
xd1_3 pd1_3 vss ddnwpsub l=12u w=12u
xpix1_3 pd1_3 rdp1_3 rst1_b rs1 vaps vpix pix1_3 vdd vss pixel
xd2_0 pd2_0 vss ddnwpsub l=12u w=12u
xpix2_0 pd2_0 rdp2_0 rst2_b rs2 vaps vpix pix2_0 vdd vss pixel
xd2_1 pd2_1 vss ddnwpsub l=12u w=12u
xpix2_1 pd2_1 rdp2_1 rst2_b rs2 vaps vpix pix2_1 vdd vss pixel
xd2_2 pd2_2 vss ddnwpsub l=12u w=12u
xpix2_2 pd2_2 rdp2_2 rst2_b rs2 vaps vpix pix2_2 vdd vss pixel
xd2_3 pd2_3 vss ddnwpsub l=12u w=12u
xpix2_3 pd2_3 rdp2_3 rst2_b rs2 vaps vpix pix2_3 vdd vss pixel
xd3_0 pd3_0 vss ddnwpsub l=12u w=12u
xpix3_0 pd3_0 rdp3_0 rst3_b rs3 vaps vpix pix3_0 vdd vss pixel
xd3_1 pd3_1 vss ddnwpsub l=12u w=12u
xpix3_1 pd3_1 rdp3_1 rst3_b rs3 vaps vpix pix3_1 vdd vss pixel
xd3_2 pd3_2 vss ddnwpsub l=12u w=12u
xpix3_2 pd3_2 rdp3_2 rst3_b rs3 vaps vpix pix3_2 vdd vss pixel
xd3_3 pd3_3 vss ddnwpsub l=12u w=12u
xpix3_3 pd3_3 rdp3_3 rst3_b rs3 vaps vpix pix3_3 vdd vss pixel

* Reset charge meter
* The drain current of every pixel is copied by a noiseless current source onto one capacitor,
* which then holds the charge that the PDs keep when the reset opens. A PD voltage would also count
* charge that only moves inside the PD, through the junction's series resistance.
vmeas0_0 rd0 rdp0_0 0
fcharge0_0 vss charge vmeas0_0 1
vmeas0_1 rd1 rdp0_1 0
fcharge0_1 vss charge vmeas0_1 1
vmeas0_2 rd2 rdp0_2 0
fcharge0_2 vss charge vmeas0_2 1
vmeas0_3 rd3 rdp0_3 0
fcharge0_3 vss charge vmeas0_3 1
vmeas1_0 rd0 rdp1_0 0
fcharge1_0 vss charge vmeas1_0 1
vmeas1_1 rd1 rdp1_1 0
fcharge1_1 vss charge vmeas1_1 1
vmeas1_2 rd2 rdp1_2 0
fcharge1_2 vss charge vmeas1_2 1
vmeas1_3 rd3 rdp1_3 0
fcharge1_3 vss charge vmeas1_3 1
vmeas2_0 rd0 rdp2_0 0
fcharge2_0 vss charge vmeas2_0 1
vmeas2_1 rd1 rdp2_1 0
fcharge2_1 vss charge vmeas2_1 1
vmeas2_2 rd2 rdp2_2 0
fcharge2_2 vss charge vmeas2_2 1
vmeas2_3 rd3 rdp2_3 0
fcharge2_3 vss charge vmeas2_3 1
vmeas3_0 rd0 rdp3_0 0
fcharge3_0 vss charge vmeas3_0 1
vmeas3_1 rd1 rdp3_1 0
fcharge3_1 vss charge vmeas3_1 1
vmeas3_2 rd2 rdp3_2 0
fcharge3_2 vss charge vmeas3_2 1
vmeas3_3 rd3 rdp3_3 0
fcharge3_3 vss charge vmeas3_3 1
ccharge charge vss 1p
rcharge charge vss 1e11 noisy=0

* Column stages at the highest gain
vsr1 sr1_s vss {sr1_on*vdd}
rsr1 sr1_s sr1 1k
rg1 g1 vss 1k
rtie1 tie1 vdd 1k
xcolumn0 pix0_0 pix1_0 pix2_0 pix3_0 amp0 vref ib0 sr1 g1 tie1 vdd vss column_stage
cw_amp0 amp0 vss 30f
xcolumn1 pix0_1 pix1_1 pix2_1 pix3_1 amp1 vref ib1 sr1 g1 tie1 vdd vss column_stage
cw_amp1 amp1 vss 30f
xcolumn2 pix0_2 pix1_2 pix2_2 pix3_2 amp2 vref ib2 sr1 g1 tie1 vdd vss column_stage
cw_amp2 amp2 vss 30f
xcolumn3 pix0_3 pix1_3 pix2_3 pix3_3 amp3 vref ib3 sr1 g1 tie1 vdd vss column_stage
cw_amp3 amp3 vss 30f

* Summing stage at the highest gain, 1 pF of the next stage
vsr2 sr2_s vss {sr2_on*vdd}
rsr2 sr2_s sr2 1k
rg2 g2 vss 1k
rtie2 tie2 vdd 1k
vcsa csa_s vss {csa_on*vdd}
vcsb csb_s vss {csb_on*vdd}
rcsa0 csa_s csa0 1k
rcsb0 csb_s csb0 1k
rcsa1 csa_s csa1 1k
rcsb1 csb_s csb1 1k
rcsa2 csa_s csa2 1k
rcsb2 csb_s csb2 1k
rcsa3 csa_s csa3 1k
rcsb3 csb_s csb3 1k
xsumming amp0 amp1 amp2 amp3 wout vref ib4 sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie2 vdd vss
+ summing_stage
cload wout vss 1p

* Operating-point holders
* A node that floats in a phase keeps the level it had when its switch opened. Ideal inductors hold
* those levels for the operating point only, because they resonate below 40 Hz, far under the band.
vvpd pd_s vss dc 2.3 ac 1
lhold_pd0_0 pd0_0 pd_s 1e9
lhold_pd0_1 pd0_1 pd_s 1e9
lhold_pd0_2 pd0_2 pd_s 1e9
lhold_pd0_3 pd0_3 pd_s 1e9
lhold_pd1_0 pd1_0 pd_s 1e9
lhold_pd1_1 pd1_1 pd_s 1e9
lhold_pd1_2 pd1_2 pd_s 1e9
lhold_pd1_3 pd1_3 pd_s 1e9
lhold_pd2_0 pd2_0 pd_s 1e9
lhold_pd2_1 pd2_1 pd_s 1e9
lhold_pd2_2 pd2_2 pd_s 1e9
lhold_pd2_3 pd2_3 pd_s 1e9
lhold_pd3_0 pd3_0 pd_s 1e9
lhold_pd3_1 pd3_1 pd_s 1e9
lhold_pd3_2 pd3_2 pd_s 1e9
lhold_pd3_3 pd3_3 pd_s 1e9
lhold_col0 amp0 xcolumn0.coln 1e9
lhold_col1 amp1 xcolumn1.coln 1e9
lhold_col2 amp2 xcolumn2.coln 1e9
lhold_col3 amp3 xcolumn3.coln 1e9
lhold_sum wout xsumming.sumn 1e9
lhold_bank0 xcolumn0.xnet.bank xcolumn0.coln 1e9
lhold_bank1 xcolumn1.xnet.bank xcolumn1.coln 1e9
lhold_bank2 xcolumn2.xnet.bank xcolumn2.coln 1e9
lhold_bank3 xcolumn3.xnet.bank xcolumn3.coln 1e9
lhold_bank4 xsumming.xnet.bank xsumming.sumn 1e9

* Probes
* Noiseless sources read the charge left on a node when its switch opens, referred to WOUT. The
* gains of the nodes are measured below. The probes load nothing.
bprobe_reset probe_reset vss v = {follower_gain*charge_ratio}*v(charge)
bprobe_sample probe_sample vss v = 0.25*(0
+ + v(xcolumn0.coln) - v(amp0) + {column_ratio}*v(xcolumn0.coln) - 0.25*(v(pix0_0) + v(pix1_0) + v(pix2_0) + v(pix3_0))
+ + v(xcolumn1.coln) - v(amp1) + {column_ratio}*v(xcolumn1.coln) - 0.25*(v(pix0_1) + v(pix1_1) + v(pix2_1) + v(pix3_1))
+ + v(xcolumn2.coln) - v(amp2) + {column_ratio}*v(xcolumn2.coln) - 0.25*(v(pix0_2) + v(pix1_2) + v(pix2_2) + v(pix3_2))
+ + v(xcolumn3.coln) - v(amp3) + {column_ratio}*v(xcolumn3.coln) - 0.25*(v(pix0_3) + v(pix1_3) + v(pix2_3) + v(pix3_3))
+ )
bprobe_summing probe_summing vss v = v(xsumming.sumn) - v(wout) + {summing_ratio}*v(xsumming.sumn)
+ - 0.25*(v(xsumming.xnet.plate0) + v(xsumming.xnet.plate1) + v(xsumming.xnet.plate2) + v(xsumming.xnet.plate3))

.control
set num_threads=1
set filetype=ascii

* Find the dark level of pixels that sample with their PD at 2.3 V, and set VAPS 20 mV above it
alterparam reset_on=0
alterparam rs_high=0
reset
op
let dark = vector(16)
let dark[0] = v(pix0_0)
let dark[1] = v(pix0_1)
let dark[2] = v(pix0_2)
let dark[3] = v(pix0_3)
let dark[4] = v(pix1_0)
let dark[5] = v(pix1_1)
let dark[6] = v(pix1_2)
let dark[7] = v(pix1_3)
let dark[8] = v(pix2_0)
let dark[9] = v(pix2_1)
let dark[10] = v(pix2_2)
let dark[11] = v(pix2_3)
let dark[12] = v(pix3_0)
let dark[13] = v(pix3_1)
let dark[14] = v(pix3_2)
let dark[15] = v(pix3_3)
let dark_max = vecmax(dark)
let vaps_new = dark_max + 0.02
echo "dark_v = $&dark_max"
alterparam vaps_set=$&vaps_new

* Measure the follower gain at 1 Hz, where the holders still pass the PD level
reset
ac lin 1 1 1
let follower = real(v(pix0_0)/v(pd0_0))
echo "follower_gain = $&follower"
alterparam follower_gain=$&follower

* Measure the noise gains of both stages in hold, from VREF to their outputs
alterparam reset_on=0
alterparam rs_high=1
alterparam sr1_on=0
alterparam sr2_on=0
alterparam csa_on=0
alterparam csb_on=1
reset
ac lin 1 100k 100k
let column_gain = abs(v(amp0)/v(vref))
let summing_gain = abs(v(wout)/v(vref))
let column_new = column_gain - 1
echo "column_noise_gain = $&column_gain"
echo "summing_noise_gain = $&summing_gain"
alterparam column_ratio=$&column_new
alterparam summing_ratio=$&summing_gain

* Integrate the pixel reset, every row in reset, after scaling the meter to the PD level
* Every band runs from 1 kHz, below which noise moves slower than a frame of about 1 ms, to 100 GHz,
* far above every pole, so that each configuration sets its own bandwidth.
alterparam reset_on=1
alterparam rs_high=1
alterparam sr1_on=1
alterparam sr2_on=1
alterparam csa_on=0
alterparam csb_on=1
reset
ac lin 1 1meg 1meg
let ratio = abs(v(pd0_0)/v(charge))
echo "charge_ratio = $&ratio"
alterparam charge_ratio=$&ratio
reset
noise v(probe_reset) vvref dec 20 1k 100g 1
write noise_reset.raw
setplot previous
wrdata noise_reset_spectrum.dat onoise_spectrum

* Integrate the column sample (A), sampled when SR1 opens
alterparam reset_on=0
alterparam rs_high=0
alterparam sr1_on=1
alterparam sr2_on=1
alterparam csa_on=0
alterparam csb_on=1
reset
noise v(probe_sample) vvref dec 20 1k 100g 1
write noise_sample.raw
setplot previous
wrdata noise_sample_spectrum.dat onoise_spectrum

* Integrate the summing sample (C), sampled when SR2 opens
alterparam reset_on=0
alterparam rs_high=1
alterparam sr1_on=0
alterparam sr2_on=1
alterparam csa_on=1
alterparam csb_on=0
reset
noise v(probe_summing) vvref dec 20 1k 100g 1
write noise_summing.raw
setplot previous
wrdata noise_summing_spectrum.dat onoise_spectrum

* Integrate the summing hold (D) at WOUT, as the next stage takes it
alterparam reset_on=0
alterparam rs_high=1
alterparam sr1_on=0
alterparam sr2_on=0
alterparam csa_on=0
alterparam csb_on=1
reset
noise v(wout) vvref dec 20 1k 100g 1
write noise_hold.raw
setplot previous
wrdata noise_hold_spectrum.dat onoise_spectrum

echo "The LL noise is an estimate from .noise, each term integrated in the configuration in which it is sampled."
.endc
.end
