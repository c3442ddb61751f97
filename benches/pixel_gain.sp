* pixel gain through the column stage

.include $ROOT/spice/column_amp.spice

.param vaps_set=1.42
.param drain_first=2.3 drain_second=1.35 others=1
.param tr=3n

* Loosen reltol and cap the step at 10 ns for 39% fewer time points (sigma/mean 0.2036%, was 0.2008%)
.option reltol=3e-4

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
xdaps0 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps1 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps2 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps3 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Bias network. An output without an OTA ends in a resistor near the level of an OTA bias input.
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network
rib1 ib1 vss 90k
rib2 ib2 vss 90k
rib3 ib3 vss 90k
rib4 ib4 vss 90k

* Column drain with one reset level for each of two conversions
vdrain rd_s vss pwl(0 {drain_first} 1.9u {drain_first} {1.9u+tr} {drain_second})
rdrain rd_s rd 1k
cdrain rd vss 2f

* Row lines with row 0 +1 and rows 1 to 3 at weight 0 (all +1 while others is 0)
vrst rst_s vss pwl(0 0 0.85u 0 {0.85u+tr} {vdd} 2.2u {vdd} {2.2u+tr} 0 2.85u 0) r=0.85u
rrst0 rst_s rst0_b 1k
rrst1 rst_s rst1_b 1k
rrst2 rst_s rst2_b 1k
rrst3 rst_s rst3_b 1k
vrs rs_s vss pwl(0 {vdd} 1.05u {vdd} {1.05u+tr} 0 1.55u 0 {1.55u+tr} {vdd} 3.05u {vdd}) r=1.05u
vrs_other rs_other_s vss pwl(0 {vdd} 1.05u {vdd} {1.05u+tr} {others*vdd} 1.55u {others*vdd}
+ {1.55u+tr} {vdd} 3.05u {vdd}) r=1.05u
rrs0 rs_s rs0 1k
rrs1 rs_other_s rs1 1k
rrs2 rs_other_s rs2 1k
rrs3 rs_other_s rs3 1k
cw_rs0 rs0 vss 15f
cw_rs1 rs1 vss 15f
cw_rs2 rs2 vss 15f
cw_rs3 rs3 vss 15f
cw_rst0 rst0_b vss 15f
cw_rst1 rst1_b vss 15f
cw_rst2 rst2_b vss 15f
cw_rst3 rst3_b vss 15f

* Pixels with their photodiode junctions
xd0 pd0 vss ddnwpsub l=12u w=12u
xd1 pd1 vss ddnwpsub l=12u w=12u
xd2 pd2 vss ddnwpsub l=12u w=12u
xd3 pd3 vss ddnwpsub l=12u w=12u
xpix0 pd0 rd rst0_b rs0 vaps vpix pix0 vdd vss pixel
xpix1 pd1 rd rst1_b rs1 vaps vpix pix1 vdd vss pixel
xpix2 pd2 rd rst2_b rs2 vaps vpix pix2 vdd vss pixel
xpix3 pd3 rd rst3_b rs3 vaps vpix pix3 vdd vss pixel

* Column stage at the highest gain (SR1 in A)
vsr1 sr1_s vss pwl(0 {vdd} 1.49u {vdd} {1.49u+tr} 0 3.05u 0 {3.05u+tr} {vdd} 3.49u {vdd}) r=1.49u
rsr1 sr1_s sr1 1k
rg1 g1 vss 1k
rtie1 tie1 vdd 1k
xcolumn pix0 pix1 pix2 pix3 amp vref ib0 sr1 g1 tie1 vdd vss column_amp
cw_amp amp vss 30f

* Next stage as one summing input (CSA in C, CSB in A, B and D, each 10 ns after its clock edge)
vcsa csa_s vss pwl(0 0 2.06u 0 {2.06u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 4.06u 0) r=2.06u
rcsa csa_s csa 1k
vcsb csb_s vss pwl(0 {vdd} 1.5u {vdd} {1.5u+tr} 0 1.56u 0 {1.56u+tr} {vdd} 2.0u {vdd} {2.0u+tr} 0
+ 2.56u 0 {2.56u+tr} {vdd} 3.0u {vdd} {3.0u+tr} 0 3.06u 0 {3.06u+tr} {vdd} 3.5u {vdd}) r=1.5u
rcsb csb_s csb 1k
xcsa amp plate csa vdd vss transmission_gate
xcsb vref plate csb vdd vss transmission_gate
xcin0 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
cw_plate plate vss 20f

.control
set num_threads=1
save v(vdd_s) v(sr1) v(csa) v(amp) v(vaps) v(pix0) v(pix1) v(pix2) v(pix3)

* Find the dark levels of pixels reset to 2.3 V and the level after a reset to 1.35 V
alterparam others=0
reset
tran 10n 3.6u
let vhalf = mean(v(vdd_s))/2
set vhalf = $&vhalf
meas tran t_dark when v(sr1)=$&vhalf fall=1
meas tran t_low when v(sr1)=$&vhalf fall=2
let dark = vector(4)
meas tran dark0 find v(pix0) at=t_dark
meas tran dark1 find v(pix1) at=t_dark
meas tran dark2 find v(pix2) at=t_dark
meas tran dark3 find v(pix3) at=t_dark
meas tran low0 find v(pix0) at=t_low
let dark[0] = dark0
let dark[1] = dark1
let dark[2] = dark2
let dark[3] = dark3
let vaps_new = vecmax(dark) + 0.02
let slope = (dark0 - low0)/0.95
let first_new = 2.3 - 0.2/slope
let second_new = 2.3 - 0.6/slope
let dark_max = vecmax(dark)
echo "dark_v = $&dark_max"

* Convert swings of 0.2 and 0.6 V on row 0 alone, with VAPS 20 mV above the dark level
alterparam others=1
alterparam vaps_set=$&vaps_new
alterparam drain_first=$&first_new
alterparam drain_second=$&second_new
reset
tran 10n 4.6u
meas tran t_sample0 when v(sr1)=$vhalf fall=1
meas tran t_sample1 when v(sr1)=$vhalf fall=2
meas tran t_read0 when v(csa)=$vhalf fall=1
meas tran t_read1 when v(csa)=$vhalf fall=2
meas tran vint0 find v(pix0) at=t_sample0
meas tran vint1 find v(pix0) at=t_sample1
meas tran vaps0 find v(vaps) at=t_read0
meas tran vaps1 find v(vaps) at=t_read1
meas tran amp0 find v(amp) at=t_read0
meas tran amp1 find v(amp) at=t_read1
let swing_small = vaps0 - vint0
let swing_large = vaps1 - vint1
let gain = (amp1 - amp0)/((vint1 - vaps1) - (vint0 - vaps0))
echo "swing_small_v = $&swing_small"
echo "swing_large_v = $&swing_large"
echo "gain = $&gain"
.endc
.end
