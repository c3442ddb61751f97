* fourhaar tile

.subckt tile pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ wout valid index0 index1 index2 index3 conv_b flag
+ phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all gain1 gain2 mode0 mode1 sck sdi
+ ibias vref vrst vaps vtest vdd vddd vss

* Sequencer and switch drivers
xcontrol phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all gain1 gain2 mode0 mode1 sck sdi
+ rs0 rs1 rs2 rs3 rst0_b rst1_b rst2_b rst3_b
+ dsel0 dsel0_b dsel1 dsel1_b dsel2 dsel2_b dsel3 dsel3_b sr1 sr1_b sr2 sr2_b
+ csa0 csa0_b csa1 csa1_b csa2 csa2_b csa3 csa3_b csb0 csb0_b csb1 csb1_b csb2 csb2_b csb3 csb3_b
+ g1 tie1 g2 tie2 valid index0 index1 index2 index3 conv_b flag vdd vddd vss control

* Bias
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network

* Pixels, row i and column j (PD index 4i + j)
xpix0_0 pd0 rd0 rst0_b rs0 vaps vpix pix0_0 vdd vss pixel
xpix0_1 pd1 rd1 rst0_b rs0 vaps vpix pix0_1 vdd vss pixel
xpix0_2 pd2 rd2 rst0_b rs0 vaps vpix pix0_2 vdd vss pixel
xpix0_3 pd3 rd3 rst0_b rs0 vaps vpix pix0_3 vdd vss pixel
xpix1_0 pd4 rd0 rst1_b rs1 vaps vpix pix1_0 vdd vss pixel
xpix1_1 pd5 rd1 rst1_b rs1 vaps vpix pix1_1 vdd vss pixel
xpix1_2 pd6 rd2 rst1_b rs1 vaps vpix pix1_2 vdd vss pixel
xpix1_3 pd7 rd3 rst1_b rs1 vaps vpix pix1_3 vdd vss pixel
xpix2_0 pd8 rd0 rst2_b rs2 vaps vpix pix2_0 vdd vss pixel
xpix2_1 pd9 rd1 rst2_b rs2 vaps vpix pix2_1 vdd vss pixel
xpix2_2 pd10 rd2 rst2_b rs2 vaps vpix pix2_2 vdd vss pixel
xpix2_3 pd11 rd3 rst2_b rs2 vaps vpix pix2_3 vdd vss pixel
xpix3_0 pd12 rd0 rst3_b rs3 vaps vpix pix3_0 vdd vss pixel
xpix3_1 pd13 rd1 rst3_b rs3 vaps vpix pix3_1 vdd vss pixel
xpix3_2 pd14 rd2 rst3_b rs3 vaps vpix pix3_2 vdd vss pixel
xpix3_3 pd15 rd3 rst3_b rs3 vaps vpix pix3_3 vdd vss pixel

* Column reset drains
xdrain0 rd0 vrst vtest dsel0 vdd vss drain_select
xdrain1 rd1 vrst vtest dsel1 vdd vss drain_select
xdrain2 rd2 vrst vtest dsel2 vdd vss drain_select
xdrain3 rd3 vrst vtest dsel3 vdd vss drain_select

* Column stages
xcolumn0 pix0_0 pix1_0 pix2_0 pix3_0 amp0 vref ib0 sr1 g1 tie1 vdd vss column_amp
xcolumn1 pix0_1 pix1_1 pix2_1 pix3_1 amp1 vref ib1 sr1 g1 tie1 vdd vss column_amp
xcolumn2 pix0_2 pix1_2 pix2_2 pix3_2 amp2 vref ib2 sr1 g1 tie1 vdd vss column_amp
xcolumn3 pix0_3 pix1_3 pix2_3 pix3_3 amp3 vref ib3 sr1 g1 tie1 vdd vss column_amp

* Summing stage
xsumming amp0 amp1 amp2 amp3 wout vref ib4 sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie2 vdd vss
+ summing_amp

* Decoupling of VREF and VAPS, 40 units each: with 50 ohm outside, an edge settles to 0.1 mV in a few ns
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref4 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref5 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref6 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref7 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref8 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref9 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref10 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref11 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref12 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref13 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref14 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref15 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref16 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref17 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref18 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref19 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref20 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref21 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref22 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref23 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref24 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref25 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref26 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref27 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref28 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref29 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref30 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref31 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref32 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref33 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref34 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref35 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref36 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref37 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref38 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref39 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps0 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps1 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps2 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps3 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps4 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps5 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps6 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps7 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps8 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps9 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps10 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps11 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps12 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps13 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps14 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps15 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps16 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps17 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps18 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps19 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps20 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps21 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps22 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps23 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps24 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps25 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps26 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps27 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps28 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps29 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps30 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps31 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps32 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps33 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps34 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps35 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps36 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps37 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps38 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps39 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Estimated wire loads
* Row lines across four pixels to substrate
cw_rs0 rs0 vss 15f
cw_rs1 rs1 vss 15f
cw_rs2 rs2 vss 15f
cw_rs3 rs3 vss 15f
cw_rst0 rst0_b vss 15f
cw_rst1 rst1_b vss 15f
cw_rst2 rst2_b vss 15f
cw_rst3 rst3_b vss 15f
* Column amplifier outputs run to the summing stage
cw_amp0 amp0 vss 30f
cw_amp1 amp1 vss 30f
cw_amp2 amp2 vss 30f
cw_amp3 amp3 vss 30f
.ends tile
