* column and summing stage offsets

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/summing_amp.spice

.param tr=3n

* Loosen reltol, gmin stepping and the step for 2.7 times fewer time points, every offset within 3.3 uV
.option reltol=1e-3 gminfactor=2

* Supplies, references through their source resistance, and the bias current
vvss vss 0 0
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss 1.6
rvref vref_s vref 50
vvaps vaps_s vss 1.48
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

* Bias network
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network

* Pixel plates
* Every plate stays at VAPS, as behind a row switch that is closed in both phases (weight 0), so no
* signal charge reaches a column line and each output holds its stage's offset alone.
rplate0_0 vaps pix0_0 1k
rplate1_0 vaps pix1_0 1k
rplate2_0 vaps pix2_0 1k
rplate3_0 vaps pix3_0 1k
rplate0_1 vaps pix0_1 1k
rplate1_1 vaps pix1_1 1k
rplate2_1 vaps pix2_1 1k
rplate3_1 vaps pix3_1 1k
rplate0_2 vaps pix0_2 1k
rplate1_2 vaps pix1_2 1k
rplate2_2 vaps pix2_2 1k
rplate3_2 vaps pix3_2 1k
rplate0_3 vaps pix0_3 1k
rplate1_3 vaps pix1_3 1k
rplate2_3 vaps pix2_3 1k
rplate3_3 vaps pix3_3 1k

* Column stages at the highest gain (SR1 in A)
vsr1 sr1_s vss pwl(0 {vdd} 0.49u {vdd} {0.49u+tr} 0)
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

* Summing stage at the highest gain with every column at weight 0 (SR2 in A and C, CSB in every phase)
* CSB opens 10 ns after each clock edge, so that SR2 opens first.
vsr2 sr2_s vss pwl(0 {vdd} 0.49u {vdd} {0.49u+tr} 0 1.05u 0 {1.05u+tr} {vdd} 1.49u {vdd} {1.49u+tr} 0)
rsr2 sr2_s sr2 1k
rg2 g2 vss 1k
rtie2 tie2 vdd 1k
vcsb csb_s vss pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0 0.56u 0 {0.56u+tr} {vdd} 1.0u {vdd} {1.0u+tr} 0
+ 1.06u 0 {1.06u+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0 1.56u 0 {1.56u+tr} {vdd})
rcsa0 vss csa0 1k
rcsb0 csb_s csb0 1k
rcsa1 vss csa1 1k
rcsb1 csb_s csb1 1k
rcsa2 vss csa2 1k
rcsb2 csb_s csb2 1k
rcsa3 vss csa3 1k
rcsb3 csb_s csb3 1k
xsumming amp0 amp1 amp2 amp3 wout vref ib4 sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie2 vdd vss
+ summing_amp
cload wout vss 1p

.control
set num_threads=1
save v(vref) v(amp0) v(amp1) v(amp2) v(amp3) v(wout)

* Run one conversion and read both stages at the end of D, where WOUT is sampled
tran 20n 2u
meas tran vref_end find v(vref) at=1.99u
meas tran amp0_end find v(amp0) at=1.99u
meas tran amp1_end find v(amp1) at=1.99u
meas tran amp2_end find v(amp2) at=1.99u
meas tran amp3_end find v(amp3) at=1.99u
meas tran wout_end find v(wout) at=1.99u

* Refer the offsets to WOUT for LL
* Each column reaches WOUT through its 4-unit input capacitor over C2, a quarter at the highest gain.
let column = (amp0_end - vref_end)*1e3
let summing = (wout_end - vref_end)*1e3
let columns = (amp0_end + amp1_end + amp2_end + amp3_end - 4*vref_end)*1e3
let ll = 0.25*columns + summing
echo "column_mv = $&column"
echo "summing_mv = $&summing"
echo "ll_mv = $&ll"
.endc
.end
