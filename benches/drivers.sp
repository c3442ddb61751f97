fourhaar switch drivers, sequencer to switch gates

.include $ROOT/spice/control.spice

* Loosen reltol for 2.5 times fewer time points, with every driver figure within 0.21 ns at each corner
.option reltol=1e-3

* Set the supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* Run the two-phase clock, 440 ns high at 50% with 60 ns gaps
vphi1 phi1_source 0 pulse(0 {vddd} 100n 2n 2n 438n 1u)
vphi2 phi2_source 0 pulse(0 {vddd} 600n 2n 2n 438n 1u)
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100

* Start a full readout and drop it after two conversions with a new exposure.
* The sequencer releases its reset at the first phi2 fall, near 1.04 us.
* Reset it again in the clock gap after the last phase that is checked, so that G2 also opens and
* its bank tie closes. Every gated switch is open in the gap, so the reset adds no SR or CS edge.
vrst_n rst_n_source 0 pwl(0 0 40n 0 42n {vddd} 9070n {vddd} 9072n 0)
vstart start_source 0 pwl(0 0 1150n 0 1152n {vddd} 2150n {vddd} 2152n 0)
vexpose expose_source 0 pwl(0 0 5850n 0 5852n {vddd} 6850n {vddd} 6852n 0)
rrst_n rst_n_source rst_n 100
rstart start_source start 100
rexpose expose_source expose 100

* Hold coef at 5, where ALL starts its readout, and set unequal gains.
* G2 is the one that switches, because its lighter line leaves the shorter bank tie gap.
* ALL arrives on node all_in, because save reads a node called all as every vector.
vall all_source 0 {vddd}
vtest test_source 0 0
vcoef0 coef0_source 0 {vddd}
vcoef1 coef1_source 0 0
vcoef2 coef2_source 0 {vddd}
vcoef3 coef3_source 0 0
vgain1 gain1_source 0 {vddd}
vgain2 gain2_source 0 0
rall all_source all_in 100
rtest test_source test 100
rcoef0 coef0_source coef0 100
rcoef1 coef1_source coef1 100
rcoef2 coef2_source coef2 100
rcoef3 coef3_source coef3 100
rmode0 mode0 0 100
rmode1 mode1 0 100
rsck sck 0 100
rsdi sdi 0 100
rgain1 gain1_source gain1 100
rgain2 gain2_source gain2 100

* Bias the switch loads at VAPS, VREF and VRST
vvaps vaps_source 0 1.4
vvref vref_source 0 1.6
vvrst vrst_source 0 2.3
rvaps vaps_source vaps 50
rvref vref_source vref 50
rvrst vrst_source vrst 50

xctl phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all_in gain1 gain2 mode0 mode1 sck sdi
+ rs0 rs1 rs2 rs3 rst0_b rst1_b rst2_b rst3_b
+ dsel0 dsel0_b dsel1 dsel1_b dsel2 dsel2_b dsel3 dsel3_b sr1 sr1_b sr2 sr2_b
+ csa0 csa0_b csa1 csa1_b csa2 csa2_b csa3 csa3_b csb0 csb0_b csb1 csb1_b csb2 csb2_b csb3 csb3_b
+ g1 tie1 g2 tie2 valid index0 index1 index2 index3 conv_b flag vdd vddd 0 control

* Model a row line with its four row-switch gates
.subckt row_load line vaps vss
xm0 vaps line vaps vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 vaps line vaps vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 vaps line vaps vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 vaps line vaps vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* row line across four pixels, to vss
cwire line vss 20f
.ends

* Model a reset line with its four reset-PMOS gates
.subckt reset_load line vrst vdd vss
xm0 vrst line vrst vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1 vrst line vrst vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 vrst line vrst vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 vrst line vrst vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset line across four pixels, to vss
cwire line vss 20f
.ends

* Model one transmission gate of 2/0.45 NMOS and 4/0.45 PMOS
.subckt switch_load gate gate_b node vdd vss
xn node gate node vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp node gate_b node vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* Load the row and reset lines
xrow0 rs0 vaps 0 row_load
xrow1 rs1 vaps 0 row_load
xrow2 rs2 vaps 0 row_load
xrow3 rs3 vaps 0 row_load
xreset0 rst0_b vrst vdd 0 reset_load
xreset1 rst1_b vrst vdd 0 reset_load
xreset2 rst2_b vrst vdd 0 reset_load
xreset3 rst3_b vrst vdd 0 reset_load

* Load each drain select with its VRST and VTEST gates
xdrain0a dsel0 dsel0_b vrst vdd 0 switch_load
xdrain0b dsel0_b dsel0 vrst vdd 0 switch_load
xdrain1a dsel1 dsel1_b vrst vdd 0 switch_load
xdrain1b dsel1_b dsel1 vrst vdd 0 switch_load
xdrain2a dsel2 dsel2_b vrst vdd 0 switch_load
xdrain2b dsel2_b dsel2 vrst vdd 0 switch_load
xdrain3a dsel3 dsel3_b vrst vdd 0 switch_load
xdrain3b dsel3_b dsel3 vrst vdd 0 switch_load
* drain-select wires, to vss
cdsel0 dsel0 0 10f
cdsel0_b dsel0_b 0 10f
cdsel1 dsel1 0 10f
cdsel1_b dsel1_b 0 10f
cdsel2 dsel2 0 10f
cdsel2_b dsel2_b 0 10f
cdsel3 dsel3 0 10f
cdsel3_b dsel3_b 0 10f

* Load SR1 with the switch of each column stage
xsr1a sr1 sr1_b vref vdd 0 switch_load
xsr1b sr1 sr1_b vref vdd 0 switch_load
xsr1c sr1 sr1_b vref vdd 0 switch_load
xsr1d sr1 sr1_b vref vdd 0 switch_load
* SR1 wires across four columns, to vss
csr1 sr1 0 30f
csr1_b sr1_b 0 30f

* Load SR2 with the summing-stage switch
xsr2 sr2 sr2_b vref vdd 0 switch_load
* SR2 wires, to vss
csr2 sr2 0 10f
csr2_b sr2_b 0 10f

* Load the gain lines with the gain switches of every stage, and the tie lines with the bank ties
xg1_0 vref vref g1 vdd 0 transmission_gate
xg1_1 vref vref g1 vdd 0 transmission_gate
xg1_2 vref vref g1 vdd 0 transmission_gate
xg1_3 vref vref g1 vdd 0 transmission_gate
xg1_4 vref vref g1 vdd 0 transmission_gate
xg1_5 vref vref g1 vdd 0 transmission_gate
xg1_6 vref vref g1 vdd 0 transmission_gate
xg1_7 vref vref g1 vdd 0 transmission_gate
xg1_8 vref vref g1 vdd 0 transmission_gate
xg1_9 vref vref g1 vdd 0 transmission_gate
xg1_10 vref vref g1 vdd 0 transmission_gate
xg1_11 vref vref g1 vdd 0 transmission_gate
xg1_12 vref vref g1 vdd 0 transmission_gate
xg1_13 vref vref g1 vdd 0 transmission_gate
xg1_14 vref vref g1 vdd 0 transmission_gate
xg1_15 vref vref g1 vdd 0 transmission_gate
xg2_0 vref vref g2 vdd 0 transmission_gate
xg2_1 vref vref g2 vdd 0 transmission_gate
xg2_2 vref vref g2 vdd 0 transmission_gate
xg2_3 vref vref g2 vdd 0 transmission_gate
xg2_4 vref vref g2 vdd 0 transmission_gate
xg2_5 vref vref g2 vdd 0 transmission_gate
xg2_6 vref vref g2 vdd 0 transmission_gate
xg2_7 vref vref g2 vdd 0 transmission_gate
xtie1_0 vref vref tie1 vdd 0 transmission_gate
xtie1_1 vref vref tie1 vdd 0 transmission_gate
xtie1_2 vref vref tie1 vdd 0 transmission_gate
xtie1_3 vref vref tie1 vdd 0 transmission_gate
xtie2 vref vref tie2 vdd 0 transmission_gate
* gain and tie wires, to vss
cg1 g1 0 30f
ctie1 tie1 0 30f
cg2 g2 0 10f
ctie2 tie2 0 10f

* Load the summing-stage input switches
xcsa0 csa0 csa0_b vref vdd 0 switch_load
xcsa1 csa1 csa1_b vref vdd 0 switch_load
xcsa2 csa2 csa2_b vref vdd 0 switch_load
xcsa3 csa3 csa3_b vref vdd 0 switch_load
xcsb0 csb0 csb0_b vref vdd 0 switch_load
xcsb1 csb1 csb1_b vref vdd 0 switch_load
xcsb2 csb2 csb2_b vref vdd 0 switch_load
xcsb3 csb3 csb3_b vref vdd 0 switch_load
* CSA and CSB wires, to vss
ccsa0 csa0 0 15f
ccsa0_b csa0_b 0 15f
ccsa1 csa1 0 15f
ccsa1_b csa1_b 0 15f
ccsa2 csa2 0 15f
ccsa2_b csa2_b 0 15f
ccsa3 csa3 0 15f
ccsa3_b csa3_b 0 15f
ccsb0 csb0 0 15f
ccsb0_b csb0_b 0 15f
ccsb1 csb1 0 15f
ccsb1_b csb1_b 0 15f
ccsb2 csb2 0 15f
ccsb2_b csb2_b 0 15f
ccsb3 csb3 0 15f
ccsb3_b csb3_b 0 15f

* Load VALID and INDEX with the tile pin and the next stage's input
cvalid valid 0 50f
cindex0 index0 0 50f
cindex1 index1 0 50f
cindex2 index2 0 50f
cindex3 index3 0 50f

* Guide the operating point of both gain drivers to the sequencer's reset state (gain switch open,
* tie closed). The bridges sit at half VDDD at the operating point, and the cross-coupled NORs
* then lose Newton's iteration at some corners. A nodeset only seeds the solution.
.nodeset v(xctl.g1_ls)=0 v(xctl.g1_ls_b)={vdd} v(xctl.x_gain1.in_b)={vdd} v(xctl.x_gain1.qa)=0
+ v(xctl.x_gain1.qa_b)={vdd} v(g1)=0 v(xctl.x_gain1.qb)={vdd} v(xctl.x_gain1.qb_b)=0 v(tie1)={vdd}
.nodeset v(xctl.g2_ls)=0 v(xctl.g2_ls_b)={vdd} v(xctl.x_gain2.in_b)={vdd} v(xctl.x_gain2.qa)=0
+ v(xctl.x_gain2.qa_b)={vdd} v(g2)=0 v(xctl.x_gain2.qb)={vdd} v(xctl.x_gain2.qb_b)=0 v(tie2)={vdd}

.control
set num_threads=1
* Keep the default trtol, which ngspice lowers to 1 for any circuit with XSPICE devices.
* The bridges are event driven and the figures move by under 0.01 ns, at twice the speed.
set xtrtol=7
save i(vvdd) i(vvddd) vdd vddd phi1 phi2 rst_n start expose all_in gain1 gain2 coef0 coef1 coef2 coef3
+ rs0 rs1 rs2 rs3 rst0_b rst1_b rst2_b rst3_b
+ dsel0 dsel0_b dsel1 dsel1_b dsel2 dsel2_b dsel3 dsel3_b sr1 sr1_b sr2 sr2_b
+ csa0 csa0_b csa1 csa1_b csa2 csa2_b csa3 csa3_b csb0 csb0_b csb1 csb1_b csb2 csb2_b csb3 csb3_b
+ g1 tie1 g2 tie2 valid index0 index1 index2 index3
+ xctl.rs0_buf xctl.rs1_buf xctl.rs2_buf xctl.rs3_buf
+ xctl.rs0_ls_b xctl.rs1_ls_b xctl.rs2_ls_b xctl.rs3_ls_b
+ xctl.rst0_buf xctl.rst1_buf xctl.rst2_buf xctl.rst3_buf
+ xctl.rst0_ls xctl.rst1_ls xctl.rst2_ls xctl.rst3_ls
+ xctl.dsel0_buf xctl.dsel1_buf xctl.dsel2_buf xctl.dsel3_buf
+ xctl.sr1_buf xctl.sr2_buf xctl.g1_buf xctl.g2_buf
+ xctl.g1_ls xctl.g1_ls_b xctl.g2_ls xctl.g2_ls_b
+ xctl.csa0_buf xctl.csa1_buf xctl.csa2_buf xctl.csa3_buf
+ xctl.csb0_buf xctl.csb1_buf xctl.csb2_buf xctl.csb3_buf
+ xctl.csa0_ls xctl.csa1_ls xctl.csa2_ls xctl.csa3_ls
+ xctl.csb0_ls xctl.csb1_ls xctl.csb2_ls xctl.csb3_ls
+ xctl.csa0_ls_b xctl.csa1_ls_b xctl.csa2_ls_b xctl.csa3_ls_b
+ xctl.csb0_ls_b xctl.csb1_ls_b xctl.csb2_ls_b xctl.csb3_ls_b
* The step only caps the time step. The clock and switch edges set nearly every time point.
tran 100n 9.2u

* Report the supply power over the two conversions, loads included
meas tran vdd_current avg i(vvdd) from=3.1u to=7.1u
meas tran vddd_current avg i(vvddd) from=3.1u to=7.1u
let driver_power = -(vdd_current * v(vdd)[0] + vddd_current * v(vddd)[0]) * 1e6
echo "driver_power_uw = $&driver_power"

set wr_singlescale
set wr_vecnames
wrdata drivers_waves.txt all
* Check the switch states and time the edges
shell python3 $ROOT/scripts/drivers_check.py drivers_waves.txt
.endc

.end
