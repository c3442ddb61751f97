* pixel reset transfer

* Each cycle resets the pixels of the first ROWS rows to the next drain level in its first 0.44 us
* and samples the plate of pixel (0, 0) 1 us later, at the end of a sample phase. A test-mode reset
* finds the plates either on their followers (RS low, the global reset) or held at VAPS (RS high,
* the resets to VTEST), and it resets one, two, three or all four rows at once. The deck runs each
* case that the sequencer makes.
.param cycle=2u t_first=1u held=1 rows=4

* Supplies and references through their source resistance, ramped up from 0 V
vvss vss 0 0
vvdd vdd_s vss pwl(0 0 300n {vdd})
rvdd vdd_s vdd 0.2
vvddd vddd_s vss pwl(0 0 300n {vddd})
rvddd vddd_s vddd 0.5
vvref vref_s vss pwl(0 0 300n 1.6)
rvref vref_s vref 50
vvaps vaps_s vss {vaps_set}
rvaps vaps_s vaps 50
vvrst vrst_s vss pwl(0 0 300n 2.3)
rvrst vrst_s vrst 50
vvtest vtest_s vss pwl(0 0 300n {level0}
+ {t_first+1*cycle-0.3u} {level0} {t_first+1*cycle-0.29u} {level1}
+ {t_first+2*cycle-0.3u} {level1} {t_first+2*cycle-0.29u} {level2}
+ {t_first+3*cycle-0.3u} {level2} {t_first+3*cycle-0.29u} {level3}
+ {t_first+4*cycle-0.3u} {level3} {t_first+4*cycle-0.29u} {level4}
+ {t_first+5*cycle-0.3u} {level4} {t_first+5*cycle-0.29u} {level5}
+ {t_first+6*cycle-0.3u} {level5} {t_first+6*cycle-0.29u} {level6}
+ {t_first+7*cycle-0.3u} {level6} {t_first+7*cycle-0.29u} {level7})
rvtest vtest_s vtest 50
iibias ibias vss pwl(0 0 300n 10u)

* Bias network
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network

* Logic levels of the resets, the row selects and the drain selects, each through a kit buffer and
* a level shifter as in the tile. Every row is reset once before the first cycle, and the rows
* beyond ROWS stay held at VAPS and out of reset after that.
vframe rst_f vss pwl(0 0 0.35u 0 0.352u {vddd} 0.79u {vddd} 0.792u 0)
vrst0_logic rst0_l rst_f pulse(0 {rows > 0 ? vddd : 0} {t_first+50n} 2n 2n 438n {cycle})
vrst1_logic rst1_l rst_f pulse(0 {rows > 1 ? vddd : 0} {t_first+50n} 2n 2n 438n {cycle})
vrst2_logic rst2_l rst_f pulse(0 {rows > 2 ? vddd : 0} {t_first+50n} 2n 2n 438n {cycle})
vrst3_logic rst3_l rst_f pulse(0 {rows > 3 ? vddd : 0} {t_first+50n} 2n 2n 438n {cycle})
vrs0_logic rs0_l vss pulse({vddd} {rows > 0 ? 0 : vddd} {t_first+(held ? 1.05u : 0.05u)} 2n 2n {held ? 498n : 1498n} {cycle})
vrs1_logic rs1_l vss pulse({vddd} {rows > 1 ? 0 : vddd} {t_first+(held ? 1.05u : 0.05u)} 2n 2n {held ? 498n : 1498n} {cycle})
vrs2_logic rs2_l vss pulse({vddd} {rows > 2 ? 0 : vddd} {t_first+(held ? 1.05u : 0.05u)} 2n 2n {held ? 498n : 1498n} {cycle})
vrs3_logic rs3_l vss pulse({vddd} {rows > 3 ? 0 : vddd} {t_first+(held ? 1.05u : 0.05u)} 2n 2n {held ? 498n : 1498n} {cycle})
vdsel_logic dsel_l vss pwl(0 0 300n {vddd})
x_buf_rst0 rst0_buf rst0_l vddd vss sg13g2_buf_2
x_buf_rst1 rst1_buf rst1_l vddd vss sg13g2_buf_2
x_buf_rst2 rst2_buf rst2_l vddd vss sg13g2_buf_2
x_buf_rst3 rst3_buf rst3_l vddd vss sg13g2_buf_2
x_buf_rs0 rs0_buf rs0_l vddd vss sg13g2_buf_2
x_buf_rs1 rs1_buf rs1_l vddd vss sg13g2_buf_2
x_buf_rs2 rs2_buf rs2_l vddd vss sg13g2_buf_2
x_buf_rs3 rs3_buf rs3_l vddd vss sg13g2_buf_2
x_buf_dsel dsel_buf dsel_l vddd vss sg13g2_buf_2
x_ls_rst0 rst0_buf rst0_ls rst0_b vdd vddd vss level_shifter
x_ls_rst1 rst1_buf rst1_ls rst1_b vdd vddd vss level_shifter
x_ls_rst2 rst2_buf rst2_ls rst2_b vdd vddd vss level_shifter
x_ls_rst3 rst3_buf rst3_ls rst3_b vdd vddd vss level_shifter
x_ls_rs0 rs0_buf rs0 rs0_ls_b vdd vddd vss level_shifter
x_ls_rs1 rs1_buf rs1 rs1_ls_b vdd vddd vss level_shifter
x_ls_rs2 rs2_buf rs2 rs2_ls_b vdd vddd vss level_shifter
x_ls_rs3 rs3_buf rs3 rs3_ls_b vdd vddd vss level_shifter
x_ls_dsel dsel_buf dsel dsel_b vdd vddd vss level_shifter
cw_rst0 rst0_b vss 15f
cw_rst1 rst1_b vss 15f
cw_rst2 rst2_b vss 15f
cw_rst3 rst3_b vss 15f
cw_rs0 rs0 vss 15f
cw_rs1 rs1 vss 15f
cw_rs2 rs2 vss 15f
cw_rs3 rs3 vss 15f

* Four rows of four pixels, column j on drain j, each pixel with Cpix to its column line held at
* VREF. A drain carries one pixel of each row, as in the tile, because the reset gates that open
* together kick their drain and so set the charge left on each photodiode.
xdrain0 rd0 vrst vtest dsel vdd vss drain_select
xdrain1 rd1 vrst vtest dsel vdd vss drain_select
xdrain2 rd2 vrst vtest dsel vdd vss drain_select
xdrain3 rd3 vrst vtest dsel vdd vss drain_select
xd0 pd0 vss ddnwpsub l=12u w=12u
xpix0_0 pd0 rd0 rst0_b rs0 vaps vpix pix0_0 vdd vss pixel
xcpix0_0 col0 pix0_0 cap_cmim w=5.72u l=5.72u mm_ok=1
xd1 pd1 vss ddnwpsub l=12u w=12u
xpix0_1 pd1 rd1 rst0_b rs0 vaps vpix pix0_1 vdd vss pixel
xcpix0_1 col1 pix0_1 cap_cmim w=5.72u l=5.72u mm_ok=1
xd2 pd2 vss ddnwpsub l=12u w=12u
xpix0_2 pd2 rd2 rst0_b rs0 vaps vpix pix0_2 vdd vss pixel
xcpix0_2 col2 pix0_2 cap_cmim w=5.72u l=5.72u mm_ok=1
xd3 pd3 vss ddnwpsub l=12u w=12u
xpix0_3 pd3 rd3 rst0_b rs0 vaps vpix pix0_3 vdd vss pixel
xcpix0_3 col3 pix0_3 cap_cmim w=5.72u l=5.72u mm_ok=1
xd4 pd4 vss ddnwpsub l=12u w=12u
xpix1_0 pd4 rd0 rst1_b rs1 vaps vpix pix1_0 vdd vss pixel
xcpix1_0 col0 pix1_0 cap_cmim w=5.72u l=5.72u mm_ok=1
xd5 pd5 vss ddnwpsub l=12u w=12u
xpix1_1 pd5 rd1 rst1_b rs1 vaps vpix pix1_1 vdd vss pixel
xcpix1_1 col1 pix1_1 cap_cmim w=5.72u l=5.72u mm_ok=1
xd6 pd6 vss ddnwpsub l=12u w=12u
xpix1_2 pd6 rd2 rst1_b rs1 vaps vpix pix1_2 vdd vss pixel
xcpix1_2 col2 pix1_2 cap_cmim w=5.72u l=5.72u mm_ok=1
xd7 pd7 vss ddnwpsub l=12u w=12u
xpix1_3 pd7 rd3 rst1_b rs1 vaps vpix pix1_3 vdd vss pixel
xcpix1_3 col3 pix1_3 cap_cmim w=5.72u l=5.72u mm_ok=1
xd8 pd8 vss ddnwpsub l=12u w=12u
xpix2_0 pd8 rd0 rst2_b rs2 vaps vpix pix2_0 vdd vss pixel
xcpix2_0 col0 pix2_0 cap_cmim w=5.72u l=5.72u mm_ok=1
xd9 pd9 vss ddnwpsub l=12u w=12u
xpix2_1 pd9 rd1 rst2_b rs2 vaps vpix pix2_1 vdd vss pixel
xcpix2_1 col1 pix2_1 cap_cmim w=5.72u l=5.72u mm_ok=1
xd10 pd10 vss ddnwpsub l=12u w=12u
xpix2_2 pd10 rd2 rst2_b rs2 vaps vpix pix2_2 vdd vss pixel
xcpix2_2 col2 pix2_2 cap_cmim w=5.72u l=5.72u mm_ok=1
xd11 pd11 vss ddnwpsub l=12u w=12u
xpix2_3 pd11 rd3 rst2_b rs2 vaps vpix pix2_3 vdd vss pixel
xcpix2_3 col3 pix2_3 cap_cmim w=5.72u l=5.72u mm_ok=1
xd12 pd12 vss ddnwpsub l=12u w=12u
xpix3_0 pd12 rd0 rst3_b rs3 vaps vpix pix3_0 vdd vss pixel
xcpix3_0 col0 pix3_0 cap_cmim w=5.72u l=5.72u mm_ok=1
xd13 pd13 vss ddnwpsub l=12u w=12u
xpix3_1 pd13 rd1 rst3_b rs3 vaps vpix pix3_1 vdd vss pixel
xcpix3_1 col1 pix3_1 cap_cmim w=5.72u l=5.72u mm_ok=1
xd14 pd14 vss ddnwpsub l=12u w=12u
xpix3_2 pd14 rd2 rst3_b rs3 vaps vpix pix3_2 vdd vss pixel
xcpix3_2 col2 pix3_2 cap_cmim w=5.72u l=5.72u mm_ok=1
xd15 pd15 vss ddnwpsub l=12u w=12u
xpix3_3 pd15 rd3 rst3_b rs3 vaps vpix pix3_3 vdd vss pixel
xcpix3_3 col3 pix3_3 cap_cmim w=5.72u l=5.72u mm_ok=1
rcol0 col0 vref 1k
rcol1 col1 vref 1k
rcol2 col2 vref 1k
rcol3 col3 vref 1k

.control
set num_threads=1
save v(pix0_0)

* Plates held at VAPS, four, three, two and one rows
foreach rows 4 3 2 1
  alterparam rows=$rows
  reset
  tran 5n 17u 0 20n uic
  let k = 0
  while k < 8
    let t_sample = 1u + k*2u + 1.49u
    meas tran vint find v(pix0_0) at=$&t_sample
    echo "reset_vint_held_rows{$rows}_v_$&k = $&vint"
    let k = k + 1
  end
end

* Plates on their followers, every row
alterparam held=0
alterparam rows=4
reset
tran 5n 17u 0 20n uic
let k = 0
while k < 8
  let t_sample = 1u + k*2u + 1.49u
  meas tran vint find v(pix0_0) at=$&t_sample
  echo "reset_vint_v_$&k = $&vint"
  let k = k + 1
end
.endc
.end
