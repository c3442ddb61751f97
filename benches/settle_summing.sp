* summing stage settling

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/summing_amp.spice

.param c2_units=16
.param vaps_set=1.42
.param drain=2.3
.param tr=3n

* Relax the truncation-error factor. Internal nodes of the switch drivers chatter at the picovolt
* level, and with the default factor the ff_hot run with G2 high takes a third longer for a figure
* within 1 uV.
.option trtol=20

* Loosen abstol and reltol, because with G2 closed the defaults took up to 4.7 times the iterations
.option abstol=1e-11 reltol=3e-4

* Supplies, references through their source resistance, and the bias current
vvss vss 0 0
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss 1.6
rvref vref_s vref 50
vvaps vaps_s vss {vaps_set}
rvaps vaps_s vaps 50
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

* Column drains
vdrain rd_s vss {drain}
rdrain0 rd_s rd0 1k
cdrain0 rd0 vss 2f
rdrain1 rd_s rd1 1k
cdrain1 rd1 vss 2f
rdrain2 rd_s rd2 1k
cdrain2 rd2 vss 2f
rdrain3 rd_s rd3 1k
cdrain3 rd3 vss 2f

* Row lines with every row +1, pixel reset before A
vrst rst_s vss pwl(0 0 0.85u 0 {0.85u+tr} {vdd})
vrs rs_s vss pwl(0 {vdd} 1.05u {vdd} {1.05u+tr} 0 1.55u 0 {1.55u+tr} {vdd})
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
xpix0_0 pd0_0 rd0 rst0_b rs0 vaps vpix pix0_0 vdd vss pixel
xd0_1 pd0_1 vss ddnwpsub l=12u w=12u
xpix0_1 pd0_1 rd1 rst0_b rs0 vaps vpix pix0_1 vdd vss pixel
xd0_2 pd0_2 vss ddnwpsub l=12u w=12u
xpix0_2 pd0_2 rd2 rst0_b rs0 vaps vpix pix0_2 vdd vss pixel
xd0_3 pd0_3 vss ddnwpsub l=12u w=12u
xpix0_3 pd0_3 rd3 rst0_b rs0 vaps vpix pix0_3 vdd vss pixel
xd1_0 pd1_0 vss ddnwpsub l=12u w=12u
xpix1_0 pd1_0 rd0 rst1_b rs1 vaps vpix pix1_0 vdd vss pixel
xd1_1 pd1_1 vss ddnwpsub l=12u w=12u
xpix1_1 pd1_1 rd1 rst1_b rs1 vaps vpix pix1_1 vdd vss pixel
xd1_2 pd1_2 vss ddnwpsub l=12u w=12u
xpix1_2 pd1_2 rd2 rst1_b rs1 vaps vpix pix1_2 vdd vss pixel
xd1_3 pd1_3 vss ddnwpsub l=12u w=12u
xpix1_3 pd1_3 rd3 rst1_b rs1 vaps vpix pix1_3 vdd vss pixel
xd2_0 pd2_0 vss ddnwpsub l=12u w=12u
xpix2_0 pd2_0 rd0 rst2_b rs2 vaps vpix pix2_0 vdd vss pixel
xd2_1 pd2_1 vss ddnwpsub l=12u w=12u
xpix2_1 pd2_1 rd1 rst2_b rs2 vaps vpix pix2_1 vdd vss pixel
xd2_2 pd2_2 vss ddnwpsub l=12u w=12u
xpix2_2 pd2_2 rd2 rst2_b rs2 vaps vpix pix2_2 vdd vss pixel
xd2_3 pd2_3 vss ddnwpsub l=12u w=12u
xpix2_3 pd2_3 rd3 rst2_b rs2 vaps vpix pix2_3 vdd vss pixel
xd3_0 pd3_0 vss ddnwpsub l=12u w=12u
xpix3_0 pd3_0 rd0 rst3_b rs3 vaps vpix pix3_0 vdd vss pixel
xd3_1 pd3_1 vss ddnwpsub l=12u w=12u
xpix3_1 pd3_1 rd1 rst3_b rs3 vaps vpix pix3_1 vdd vss pixel
xd3_2 pd3_2 vss ddnwpsub l=12u w=12u
xpix3_2 pd3_2 rd2 rst3_b rs3 vaps vpix pix3_2 vdd vss pixel
xd3_3 pd3_3 vss ddnwpsub l=12u w=12u
xpix3_3 pd3_3 rd3 rst3_b rs3 vaps vpix pix3_3 vdd vss pixel

* Column stages at the highest gain (SR1 in A)
vsr1 sr1_s vss pwl(0 {vdd} 1.49u {vdd} {1.49u+tr} 0)
rsr1 sr1_s sr1 1k
rg1 g1 vss 1k
rtie1 tie1 vdd 1k
xcolumn0 pix0_0 pix1_0 pix2_0 pix3_0 amp0 vref ib0 sr1 g1 tie1 vdd vss column_amp
cw_amp0 amp0 vss 30f
xcolumn1 pix0_1 pix1_1 pix2_1 pix3_1 amp1 vref ib1 sr1 g1 tie1 vdd vss column_amp
cw_amp1 amp1 vss 30f
xcolumn2 pix0_2 pix1_2 pix2_2 pix3_2 amp2 vref ib2 sr1 g1 tie1 vdd vss column_amp
cw_amp2 amp2 vss 30f
xcolumn3 pix0_3 pix1_3 pix2_3 pix3_3 amp3 vref ib3 sr1 g1 tie1 vdd vss column_amp
cw_amp3 amp3 vss 30f

* Summing stage with 1 pF of the next stage (SR2 in A and C, CSA in C, CSB in A, B and D)
* CSA and CSB switch 10 ns after their clock edges, so that SR2 opens first.
vsr2 sr2_s vss pwl(0 {vdd} 1.49u {vdd} {1.49u+tr} 0 2.05u 0 {2.05u+tr} {vdd} 2.49u {vdd} {2.49u+tr} 0)
rsr2 sr2_s sr2 1k
vg2 g2_s vss {c2_units > 16 ? vdd : 0}
rg2 g2_s g2 1k
vtie2 tie2_s vss {c2_units > 16 ? 0 : vdd}
rtie2 tie2_s tie2 1k
vcsa csa_s vss pwl(0 0 2.06u 0 {2.06u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
vcsb csb_s vss pwl(0 {vdd} 1.5u {vdd} {1.5u+tr} 0 1.56u 0 {1.56u+tr} {vdd} 2.0u {vdd} {2.0u+tr} 0
+ 2.56u 0 {2.56u+tr} {vdd})
rcsa0 csa_s csa0 1k
rcsb0 csb_s csb0 1k
rcsa1 csa_s csa1 1k
rcsb1 csb_s csb1 1k
rcsa2 csa_s csa2 1k
rcsb2 csb_s csb2 1k
rcsa3 csa_s csa3 1k
rcsb3 csb_s csb3 1k
xsumming amp0 amp1 amp2 amp3 wout vref ib4 sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie2 vdd vss
+ summing_amp
cload wout vss 1p

.control
set num_threads=1
save v(vdd_s) v(sr1) v(csb0) v(wout) v(vaps) v(pix0_0) v(pix0_1) v(pix0_2) v(pix0_3) v(pix1_0) v(pix1_1) v(pix1_2) v(pix1_3) v(pix2_0) v(pix2_1) v(pix2_2) v(pix2_3) v(pix3_0) v(pix3_1) v(pix3_2) v(pix3_3)

* Find the dark level of pixels reset to 2.3 V
alterparam drain=2.3
reset
tran 5n 1.6u
let vhalf = mean(v(vdd_s))/2
meas tran t_sample when v(sr1)=$&vhalf fall=1
set vhalf = $&vhalf
set t_sample = $&t_sample
let level = vector(16)
meas tran level0 find v(pix0_0) at=$t_sample
let level[0] = level0
meas tran level1 find v(pix0_1) at=$t_sample
let level[1] = level1
meas tran level2 find v(pix0_2) at=$t_sample
let level[2] = level2
meas tran level3 find v(pix0_3) at=$t_sample
let level[3] = level3
meas tran level4 find v(pix1_0) at=$t_sample
let level[4] = level4
meas tran level5 find v(pix1_1) at=$t_sample
let level[5] = level5
meas tran level6 find v(pix1_2) at=$t_sample
let level[6] = level6
meas tran level7 find v(pix1_3) at=$t_sample
let level[7] = level7
meas tran level8 find v(pix2_0) at=$t_sample
let level[8] = level8
meas tran level9 find v(pix2_1) at=$t_sample
let level[9] = level9
meas tran level10 find v(pix2_2) at=$t_sample
let level[10] = level10
meas tran level11 find v(pix2_3) at=$t_sample
let level[11] = level11
meas tran level12 find v(pix3_0) at=$t_sample
let level[12] = level12
meas tran level13 find v(pix3_1) at=$t_sample
let level[13] = level13
meas tran level14 find v(pix3_2) at=$t_sample
let level[14] = level14
meas tran level15 find v(pix3_3) at=$t_sample
let level[15] = level15
let dark = vecmax(level)
let dark_mean = mean(level)
let vaps_new = dark + 0.02
set dark_mean = $&dark_mean
set vaps_new = $&vaps_new
echo "dark_v = $&dark"

* Find the drain level for a 0.8 V swing from a reset to 1.35 V
alterparam drain=1.35
reset
tran 5n 1.6u
let level = vector(16)
meas tran level0 find v(pix0_0) at=$t_sample
let level[0] = level0
meas tran level1 find v(pix0_1) at=$t_sample
let level[1] = level1
meas tran level2 find v(pix0_2) at=$t_sample
let level[2] = level2
meas tran level3 find v(pix0_3) at=$t_sample
let level[3] = level3
meas tran level4 find v(pix1_0) at=$t_sample
let level[4] = level4
meas tran level5 find v(pix1_1) at=$t_sample
let level[5] = level5
meas tran level6 find v(pix1_2) at=$t_sample
let level[6] = level6
meas tran level7 find v(pix1_3) at=$t_sample
let level[7] = level7
meas tran level8 find v(pix2_0) at=$t_sample
let level[8] = level8
meas tran level9 find v(pix2_1) at=$t_sample
let level[9] = level9
meas tran level10 find v(pix2_2) at=$t_sample
let level[10] = level10
meas tran level11 find v(pix2_3) at=$t_sample
let level[11] = level11
meas tran level12 find v(pix3_0) at=$t_sample
let level[12] = level12
meas tran level13 find v(pix3_1) at=$t_sample
let level[13] = level13
meas tran level14 find v(pix3_2) at=$t_sample
let level[14] = level14
meas tran level15 find v(pix3_3) at=$t_sample
let level[15] = level15
let slope = ($dark_mean - mean(level))/(2.3 - 1.35)
let drain_new = 2.3 - 0.8/slope
echo "drain_v = $&drain_new"
alterparam drain=$&drain_new
alterparam vaps_set=$vaps_new

* Settle the full-scale LL step, with VAPS 20 mV above the dark level
* The hold edge is the phi2 rise of D, 10 ns before CSB closes. The final value is read 1.5 us after
* it, where the stage has long settled and WOUT only droops by a few uV per us.
reset
tran 5n 4.1u
meas tran t_csb when v(csb0)=$vhalf rise=2
let t_early = t_csb - 10n + 400n
let t_final = t_csb - 10n + 1.5u
meas tran wout_early find v(wout) at=$&t_early
meas tran wout_final find v(wout) at=$&t_final
let error = abs(wout_early - wout_final)*1e3
echo "error_mv = $&error"
.endc
.end
