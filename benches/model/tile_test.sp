* tile in test mode, four patterns

.param vaps_start=1.40
.param period=1u
.param t_start=1u

* Photodiodes: the n-well junction alone, because test mode runs in the dark
xd0 pd0 vss ddnwpsub l=12u w=12u
xd1 pd1 vss ddnwpsub l=12u w=12u
xd2 pd2 vss ddnwpsub l=12u w=12u
xd3 pd3 vss ddnwpsub l=12u w=12u
xd4 pd4 vss ddnwpsub l=12u w=12u
xd5 pd5 vss ddnwpsub l=12u w=12u
xd6 pd6 vss ddnwpsub l=12u w=12u
xd7 pd7 vss ddnwpsub l=12u w=12u
xd8 pd8 vss ddnwpsub l=12u w=12u
xd9 pd9 vss ddnwpsub l=12u w=12u
xd10 pd10 vss ddnwpsub l=12u w=12u
xd11 pd11 vss ddnwpsub l=12u w=12u
xd12 pd12 vss ddnwpsub l=12u w=12u
xd13 pd13 vss ddnwpsub l=12u w=12u
xd14 pd14 vss ddnwpsub l=12u w=12u
xd15 pd15 vss ddnwpsub l=12u w=12u

* Supplies and references through their source resistance, ramped up from 0 V.
* VAPS is a plain DC level, because the deck sets it once the dark levels are known.
vvss vss 0 0
vvdd vdd_s vss pwl(0 0 300n {vdd})
rvdd vdd_s vdd 0.2
vvddd vddd_s vss pwl(0 0 300n {vddd})
rvddd vddd_s vddd 0.5
vvref vref_s vss pwl(0 0 300n 1.6)
rvref vref_s vref 50
vvaps vaps_s vss dc {vaps_start}
rvaps vaps_s vaps 50
vvrst vrst_s vss pwl(0 0 300n 2.3)
rvrst vrst_s vrst 50
vvtest vtest_s vss pwl(0 0 300n {vtest})
rvtest vtest_s vtest 50
iibias ibias vss pwl(0 0 300n 10u)

* Two-phase clock, 60 ns gaps, 2 ns edges
vphi1 phi1_s vss pulse(0 {vddd} 50n 2n 2n 438n {period})
rphi1 phi1_s phi1 100
vphi2 phi2_s vss pulse(0 {vddd} 550n 2n 2n 438n {period})
rphi2 phi2_s phi2 100

* Controls: one START in test mode with ALL, which reads patterns COEF through 15; the run
* ends after the group's four. MODE comes from the bench, and in mode 2 ALL is ignored and the
* one loaded pattern is read.
vrstn rstn_s vss pwl(0 0 300n 0 302n {vddd})
rrstn rstn_s rst_n 1k
vstart start_s vss pwl(0 0 {t_start} 0 {t_start+2n} {vddd} {t_start+1u} {vddd} {t_start+1u+2n} 0)
rstart start_s start 1k
vtest_pin test_s vss {vddd}
rtest_pin test_s test 1k
vall all_s vss {vddd}
rall all_s all_in 1k
vgain1 gain1_s vss {vddd}
rgain1 gain1_s gain1 1k
vgain2 gain2_s vss {vddd}
rgain2 gain2_s gain2 1k
rexpose expose vss 1k
vcoef0 coef0_s vss {coef0*vddd}
rcoef0 coef0_s coef0 1k
vcoef1 coef1_s vss {coef1*vddd}
rcoef1 coef1_s coef1 1k
vcoef2 coef2_s vss {coef2*vddd}
rcoef2 coef2_s coef2 1k
vcoef3 coef3_s vss {coef3*vddd}
rcoef3 coef3_s coef3 1k
vmode0 mode0_s vss {mode0*vddd}
rmode0 mode0_s mode0 1k
vmode1 mode1_s vss {mode1*vddd}
rmode1 mode1_s mode1 1k

* Shift the pattern word in on SCK and SDI after RST_N and before START, or tie both low
.if (shift == 1)
vsck sck_s vss pwl(@SCK@)
rsck sck_s sck 1k
vsdi sdi_s vss pwl(@SDI@)
rsdi sdi_s sdi 1k
.else
rsck sck vss 1k
rsdi sdi vss 1k
.endif

* Tile, with 1 pF of the next stage on WOUT
xtile pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ wout valid index0 index1 index2 index3 conv_b flag
+ phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all_in gain1 gain2 mode0 mode1 sck sdi
+ ibias vref vrst vaps vtest vdd vddd vss tile
cload wout vss 1p
cvalid valid vss 20f
cindex0 index0 vss 20f
cindex1 index1 vss 20f
cindex2 index2 vss 20f
cindex3 index3 vss 20f
cconv_b conv_b vss 20f
cflag flag vss 20f

* Integrate with the trapezoidal rule and a looser time-step control (xtrtol below) than the block
* decks, at their Newton tolerance. This long deck then takes half the iterations, and its
* figures hold against the reference setting (design notes).
.option method=trap reltol=1e-4

.control
set num_threads=1
* Set the time-step tolerance, which ngspice lowers to 1 when XSPICE devices are present
set xtrtol=20
save v(vdd_s) v(vddd_s) v(phi1) v(valid) v(index0) v(index1) v(index2) v(index3) v(conv_b) v(wout) v(vref) v(vaps) v(vtest)
save v(xtile.rs0) v(xtile.rs1) v(xtile.rs2) v(xtile.rs3) v(xtile.rst0_b) v(xtile.rst1_b) v(xtile.rst2_b) v(xtile.rst3_b)
save v(xtile.pix0_0) v(xtile.pix0_1) v(xtile.pix0_2) v(xtile.pix0_3) v(xtile.pix1_0) v(xtile.pix1_1) v(xtile.pix1_2) v(xtile.pix1_3) v(xtile.pix2_0) v(xtile.pix2_1) v(xtile.pix2_2) v(xtile.pix2_3) v(xtile.pix3_0) v(xtile.pix3_1) v(xtile.pix3_2) v(xtile.pix3_3)

* Start from a supply ramp with uic, as the tile bench does, and stop near the end of the first
* pattern's global reset, where every plate is on its follower (RS low) and the followers have settled
stop when time = @T_DARK@
tran 10n @T_END@ 0 20n uic

* Set VAPS 20 mV above the highest dark level and read the patterns
let dark = vector(16)
meas tran dark0 find v(xtile.pix0_0) at=@T_DARK@
let dark[0] = dark0
meas tran dark1 find v(xtile.pix0_1) at=@T_DARK@
let dark[1] = dark1
meas tran dark2 find v(xtile.pix0_2) at=@T_DARK@
let dark[2] = dark2
meas tran dark3 find v(xtile.pix0_3) at=@T_DARK@
let dark[3] = dark3
meas tran dark4 find v(xtile.pix1_0) at=@T_DARK@
let dark[4] = dark4
meas tran dark5 find v(xtile.pix1_1) at=@T_DARK@
let dark[5] = dark5
meas tran dark6 find v(xtile.pix1_2) at=@T_DARK@
let dark[6] = dark6
meas tran dark7 find v(xtile.pix1_3) at=@T_DARK@
let dark[7] = dark7
meas tran dark8 find v(xtile.pix2_0) at=@T_DARK@
let dark[8] = dark8
meas tran dark9 find v(xtile.pix2_1) at=@T_DARK@
let dark[9] = dark9
meas tran dark10 find v(xtile.pix2_2) at=@T_DARK@
let dark[10] = dark10
meas tran dark11 find v(xtile.pix2_3) at=@T_DARK@
let dark[11] = dark11
meas tran dark12 find v(xtile.pix3_0) at=@T_DARK@
let dark[12] = dark12
meas tran dark13 find v(xtile.pix3_1) at=@T_DARK@
let dark[13] = dark13
meas tran dark14 find v(xtile.pix3_2) at=@T_DARK@
let dark[14] = dark14
meas tran dark15 find v(xtile.pix3_3) at=@T_DARK@
let dark[15] = dark15
let dark_max = vecmax(dark)
let vaps_new = dark_max + 0.02
echo "dark_max_v = $&dark_max"
echo "vaps_v = $&vaps_new"
alter vvaps dc = $&vaps_new
resume
rusage all

set wr_singlescale
set wr_vecnames
wrdata tile_test.dat v(phi1) v(valid) v(index0) v(index1) v(index2) v(index3) v(conv_b) v(wout) v(vref) v(vaps) v(vtest) v(xtile.rs0) v(xtile.rs1) v(xtile.rs2) v(xtile.rs3) v(xtile.rst0_b) v(xtile.rst1_b) v(xtile.rst2_b) v(xtile.rst3_b)
.endc
