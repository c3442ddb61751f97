* one image read twice

.include $ROOT/spice/tile.spice
.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/summing_amp.spice
.include $ROOT/spice/control.spice

.param vaps_start=1.40

* Shift VAPS from its calibrated level. The control block reads the offset through .csparam.
.param vaps_offset=0
.csparam vaps_offset={vaps_offset}

.param period=1u
.param t_expose=1.2u t_expose_end=10.7u t_dark_start=5.1u t_all=9.2u t_start=10.8u t_again=14.8u
.param t_light=7.6u t_light_end=10.6u

* Photodiode: the n-well junction (about 21 fF), and a photocurrent that ends with the integration
* Swing targets in volts at Vint, rows top to bottom
.param s0=0.00  s1=0.80  s2=0.20  s3=0.60
.param s4=0.80  s5=0.10  s6=0.50  s7=0.30
.param s8=0.40  s9=0.70  s10=0.00 s11=0.80
.param s12=0.60 s13=0.20 s14=0.80 s15=0.15
.param cpd=24.7f follower_gain=0.84
.param iscale={cpd/(follower_gain*(t_light_end-t_light))}
xd0 pd0 vss ddnwpsub l=12u w=12u
iph0 pd0 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s0} {t_light_end} {iscale*s0} {t_light_end+2n} 0)
xd1 pd1 vss ddnwpsub l=12u w=12u
iph1 pd1 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s1} {t_light_end} {iscale*s1} {t_light_end+2n} 0)
xd2 pd2 vss ddnwpsub l=12u w=12u
iph2 pd2 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s2} {t_light_end} {iscale*s2} {t_light_end+2n} 0)
xd3 pd3 vss ddnwpsub l=12u w=12u
iph3 pd3 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s3} {t_light_end} {iscale*s3} {t_light_end+2n} 0)
xd4 pd4 vss ddnwpsub l=12u w=12u
iph4 pd4 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s4} {t_light_end} {iscale*s4} {t_light_end+2n} 0)
xd5 pd5 vss ddnwpsub l=12u w=12u
iph5 pd5 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s5} {t_light_end} {iscale*s5} {t_light_end+2n} 0)
xd6 pd6 vss ddnwpsub l=12u w=12u
iph6 pd6 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s6} {t_light_end} {iscale*s6} {t_light_end+2n} 0)
xd7 pd7 vss ddnwpsub l=12u w=12u
iph7 pd7 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s7} {t_light_end} {iscale*s7} {t_light_end+2n} 0)
xd8 pd8 vss ddnwpsub l=12u w=12u
iph8 pd8 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s8} {t_light_end} {iscale*s8} {t_light_end+2n} 0)
xd9 pd9 vss ddnwpsub l=12u w=12u
iph9 pd9 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s9} {t_light_end} {iscale*s9} {t_light_end+2n} 0)
xd10 pd10 vss ddnwpsub l=12u w=12u
iph10 pd10 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s10} {t_light_end} {iscale*s10} {t_light_end+2n} 0)
xd11 pd11 vss ddnwpsub l=12u w=12u
iph11 pd11 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s11} {t_light_end} {iscale*s11} {t_light_end+2n} 0)
xd12 pd12 vss ddnwpsub l=12u w=12u
iph12 pd12 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s12} {t_light_end} {iscale*s12} {t_light_end+2n} 0)
xd13 pd13 vss ddnwpsub l=12u w=12u
iph13 pd13 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s13} {t_light_end} {iscale*s13} {t_light_end+2n} 0)
xd14 pd14 vss ddnwpsub l=12u w=12u
iph14 pd14 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s14} {t_light_end} {iscale*s14} {t_light_end+2n} 0)
xd15 pd15 vss ddnwpsub l=12u w=12u
iph15 pd15 vss pwl(0 0 {t_light} 0 {t_light+2n} {iscale*s15} {t_light_end} {iscale*s15} {t_light_end+2n} 0)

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
vvtest vtest_s vss pwl(0 0 300n 2.0)
rvtest vtest_s vtest 50
iibias ibias vss pwl(0 0 300n 10u)

* Two-phase clock, 60 ns gaps, 2 ns edges
vphi1 phi1_s vss pulse(0 {vddd} 50n 2n 2n 438n {period})
rphi1 phi1_s phi1 100
vphi2 phi2_s vss pulse(0 {vddd} 550n 2n 2n 438n {period})
rphi2 phi2_s phi2 100

* Controls: exposure, one LL conversion in the dark, then coefficient 6 read twice with no EXPOSE between
vrstn rstn_s vss pwl(0 0 300n 0 302n {vddd})
rrstn rstn_s rst_n 1k
vexpose expose_s vss pwl(0 0 {t_expose} 0 {t_expose+2n} {vddd} {t_expose_end} {vddd} {t_expose_end+2n} 0)
rexpose expose_s expose 1k
vstart start_s vss pwl(0 0 {t_dark_start} 0 {t_dark_start+2n} {vddd} {t_dark_start+1u} {vddd} {t_dark_start+1u+2n} 0
+ {t_start} 0 {t_start+2n} {vddd} {t_start+1u} {vddd} {t_start+1u+2n} 0
+ {t_again} 0 {t_again+2n} {vddd} {t_again+1u} {vddd} {t_again+1u+2n} 0)
rstart start_s start 1k
vall all_s vss 0
rall all_s all_in 1k
vgain1 gain1_s vss {vddd}
rgain1 gain1_s gain1 1k
vgain2 gain2_s vss {vddd}
rgain2 gain2_s gain2 1k
rtest test vss 1k
rcoef0 coef0 vss 1k
vcoef1 coef1_s vss pwl(0 0 {t_all} 0 {t_all+2n} {vddd})
rcoef1 coef1_s coef1 1k
vcoef2 coef2_s vss pwl(0 0 {t_all} 0 {t_all+2n} {vddd})
rcoef2 coef2_s coef2 1k
rcoef3 coef3 vss 1k
rmode0 mode0 vss 1k
rmode1 mode1 vss 1k
rsck sck vss 1k
rsdi sdi vss 1k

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

.control
set num_threads=1
* Keep the default trtol, which ngspice lowers to 1 when XSPICE devices are present
set xtrtol=7
save v(vdd_s) v(vddd_s) v(phi1) v(valid) v(index0) v(index1) v(index2) v(index3) v(wout) v(vref) v(vaps)
save v(xtile.pix0_0) v(xtile.pix0_1) v(xtile.pix0_2) v(xtile.pix0_3) v(xtile.pix1_0) v(xtile.pix1_1) v(xtile.pix1_2) v(xtile.pix1_3) v(xtile.pix2_0) v(xtile.pix2_1) v(xtile.pix2_2) v(xtile.pix2_3) v(xtile.pix3_0) v(xtile.pix3_1) v(xtile.pix3_2) v(xtile.pix3_3)
save i(vvdd) i(vvddd) v(xtile.rst0_b) v(xtile.rst1_b) v(xtile.rst2_b) v(xtile.rst3_b)

* Start from a supply ramp with uic, because the operating point of the tile with its
* sequencer outputs at unknown levels does not converge
stop when time = 9.1u
tran 10n 19.1u 0 20n uic

* Take the dark levels at the end of phase A of the dark conversion, 1.5 us before valid falls
let logic_level = mean(v(vddd_s))/2
meas tran t_valid when v(valid)=$&logic_level fall=1
let t_dark = t_valid - 1.51u
let dark = vector(16)
meas tran dark0 find v(xtile.pix0_0) at=$&t_dark
let dark[0] = dark0
meas tran dark1 find v(xtile.pix0_1) at=$&t_dark
let dark[1] = dark1
meas tran dark2 find v(xtile.pix0_2) at=$&t_dark
let dark[2] = dark2
meas tran dark3 find v(xtile.pix0_3) at=$&t_dark
let dark[3] = dark3
meas tran dark4 find v(xtile.pix1_0) at=$&t_dark
let dark[4] = dark4
meas tran dark5 find v(xtile.pix1_1) at=$&t_dark
let dark[5] = dark5
meas tran dark6 find v(xtile.pix1_2) at=$&t_dark
let dark[6] = dark6
meas tran dark7 find v(xtile.pix1_3) at=$&t_dark
let dark[7] = dark7
meas tran dark8 find v(xtile.pix2_0) at=$&t_dark
let dark[8] = dark8
meas tran dark9 find v(xtile.pix2_1) at=$&t_dark
let dark[9] = dark9
meas tran dark10 find v(xtile.pix2_2) at=$&t_dark
let dark[10] = dark10
meas tran dark11 find v(xtile.pix2_3) at=$&t_dark
let dark[11] = dark11
meas tran dark12 find v(xtile.pix3_0) at=$&t_dark
let dark[12] = dark12
meas tran dark13 find v(xtile.pix3_1) at=$&t_dark
let dark[13] = dark13
meas tran dark14 find v(xtile.pix3_2) at=$&t_dark
let dark[14] = dark14
meas tran dark15 find v(xtile.pix3_3) at=$&t_dark
let dark[15] = dark15

* Set VAPS 20 mV above the highest dark level, plus the offset, and read the image
let dark_max = vecmax(dark)
let vaps_new = dark_max + 0.02 + vaps_offset
echo "dark_max_v = $&dark_max"
echo "vaps_v = $&vaps_new"
alter vvaps dc = $&vaps_new
resume

* Read both conversions at VALID's fall, and look for any pixel reset after the exposure
meas tran first_read find v(wout) when v(valid)=$&logic_level fall=2
meas tran second_read find v(wout) when v(valid)=$&logic_level fall=3
meas tran first_index find v(index1) when v(valid)=$&logic_level fall=2
meas tran second_index find v(index1) when v(valid)=$&logic_level fall=3
let difference = (second_read - first_read)*1e6
echo "first_read_v = $&first_read"
echo "second_read_v = $&second_read"
echo "read_difference_uv = $&difference"
meas tran rst0_min min v(xtile.rst0_b) from=11u to=19u
meas tran rst1_min min v(xtile.rst1_b) from=11u to=19u
meas tran rst2_min min v(xtile.rst2_b) from=11u to=19u
meas tran rst3_min min v(xtile.rst3_b) from=11u to=19u
let lowest = rst0_min
if rst1_min < lowest
  let lowest = rst1_min
end
if rst2_min < lowest
  let lowest = rst2_min
end
if rst3_min < lowest
  let lowest = rst3_min
end
echo "lowest_reset_gate_v = $&lowest"
.endc
.end
