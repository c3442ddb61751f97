* fourhaar control path

.subckt control phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all gain1 gain2
+ mode0 mode1 sck sdi
+ rs0 rs1 rs2 rs3 rst0_b rst1_b rst2_b rst3_b
+ dsel0 dsel0_b dsel1 dsel1_b dsel2 dsel2_b dsel3 dsel3_b sr1 sr1_b sr2 sr2_b
+ csa0 csa0_b csa1 csa1_b csa2 csa2_b csa3 csa3_b csb0 csb0_b csb1 csb1_b csb2 csb2_b csb3 csb3_b
+ g1 tie1 g2 tie2 valid index0 index1 index2 index3 conv_b flag vdd vddd vss

* Load each input pin with a cell input and its wire, to vss
c_phi1 phi1 vss 5f
c_phi2 phi2 vss 5f
c_rst_n rst_n vss 5f
c_start start vss 5f
c_expose expose vss 5f
c_test test vss 5f
c_coef0 coef0 vss 5f
c_coef1 coef1 vss 5f
c_coef2 coef2 vss 5f
c_coef3 coef3 vss 5f
c_all all vss 5f
c_gain1 gain1 vss 5f
c_gain2 gain2 vss 5f
c_mode0 mode0 vss 5f
c_mode1 mode1 vss 5f
c_sck sck vss 5f
c_sdi sdi vss 5f

* Convert the inputs to logic levels
a_inputs [phi1 phi2 rst_n start expose test coef0 coef1 coef2 coef3 all gain1 gain2 mode0 mode1 sck sdi]
+ [phi1_d phi2_d rst_n_d start_d expose_d test_d coef0_d coef1_d coef2_d coef3_d all_d gain1_d gain2_d
+ mode0_d mode1_d sck_d sdi_d] input_bridge
.model input_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n

* Run the sequencer in Icarus. signoff replaces $ROOT with the project root when it inlines this file.
a_sequencer [phi1_d phi2_d rst_n_d start_d expose_d test_d coef0_d coef1_d coef2_d coef3_d all_d gain1_d gain2_d
+ mode0_d mode1_d sck_d sdi_d]
+ [rs0_q rs1_q rs2_q rs3_q rst0_q rst1_q rst2_q rst3_q dsel0_q dsel1_q dsel2_q dsel3_q sr1_q sr2_q csa0_q
+ csa1_q csa2_q csa3_q csb0_q csb1_q csb2_q csb3_q g1_q g2_q valid_q index0_q index1_q index2_q index3_q conv_b_q flag_q]
+ sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

* Drive the logic outputs at VDDD
a_outputs [rs0_q rs1_q rs2_q rs3_q rst0_q rst1_q rst2_q rst3_q dsel0_q dsel1_q dsel2_q dsel3_q sr1_q sr2_q csa0_q
+ csa1_q csa2_q csa3_q csb0_q csb1_q csb2_q csb3_q g1_q g2_q valid_q index0_q index1_q index2_q index3_q conv_b_q flag_q]
+ [rs0_logic rs1_logic rs2_logic rs3_logic rst0_logic rst1_logic rst2_logic rst3_logic dsel0_logic dsel1_logic dsel2_logic dsel3_logic sr1_logic sr2_logic csa0_logic
+ csa1_logic csa2_logic csa3_logic csb0_logic csb1_logic csb2_logic csb3_logic g1_logic g2_logic valid_logic index0_logic index1_logic index2_logic index3_logic conv_b_logic
+ flag_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.1n t_fall=0.1n

* Buffer every output with a kit cell
x_buf_rs0 rs0_buf rs0_logic vddd vss sg13g2_buf_2
x_buf_rs1 rs1_buf rs1_logic vddd vss sg13g2_buf_2
x_buf_rs2 rs2_buf rs2_logic vddd vss sg13g2_buf_2
x_buf_rs3 rs3_buf rs3_logic vddd vss sg13g2_buf_2
x_buf_rst0 rst0_buf rst0_logic vddd vss sg13g2_buf_2
x_buf_rst1 rst1_buf rst1_logic vddd vss sg13g2_buf_2
x_buf_rst2 rst2_buf rst2_logic vddd vss sg13g2_buf_2
x_buf_rst3 rst3_buf rst3_logic vddd vss sg13g2_buf_2
x_buf_dsel0 dsel0_buf dsel0_logic vddd vss sg13g2_buf_2
x_buf_dsel1 dsel1_buf dsel1_logic vddd vss sg13g2_buf_2
x_buf_dsel2 dsel2_buf dsel2_logic vddd vss sg13g2_buf_2
x_buf_dsel3 dsel3_buf dsel3_logic vddd vss sg13g2_buf_2
x_buf_sr1 sr1_buf sr1_logic vddd vss sg13g2_buf_2
x_buf_sr2 sr2_buf sr2_logic vddd vss sg13g2_buf_2
x_buf_csa0 csa0_buf csa0_logic vddd vss sg13g2_buf_2
x_buf_csa1 csa1_buf csa1_logic vddd vss sg13g2_buf_2
x_buf_csa2 csa2_buf csa2_logic vddd vss sg13g2_buf_2
x_buf_csa3 csa3_buf csa3_logic vddd vss sg13g2_buf_2
x_buf_csb0 csb0_buf csb0_logic vddd vss sg13g2_buf_2
x_buf_csb1 csb1_buf csb1_logic vddd vss sg13g2_buf_2
x_buf_csb2 csb2_buf csb2_logic vddd vss sg13g2_buf_2
x_buf_csb3 csb3_buf csb3_logic vddd vss sg13g2_buf_2
x_buf_g1 g1_buf g1_logic vddd vss sg13g2_buf_2
x_buf_g2 g2_buf g2_logic vddd vss sg13g2_buf_2
x_buf_valid valid valid_logic vddd vss sg13g2_buf_2
x_buf_index0 index0 index0_logic vddd vss sg13g2_buf_2
x_buf_index1 index1 index1_logic vddd vss sg13g2_buf_2
x_buf_index2 index2 index2_logic vddd vss sg13g2_buf_2
x_buf_index3 index3 index3_logic vddd vss sg13g2_buf_2
x_buf_conv_b conv_b conv_b_logic vddd vss sg13g2_buf_2
x_buf_flag flag flag_logic vddd vss sg13g2_buf_2

* Shift the row selects, true output only
x_ls_rs0 rs0_buf rs0 rs0_ls_b vdd vddd vss level_shifter
x_ls_rs1 rs1_buf rs1 rs1_ls_b vdd vddd vss level_shifter
x_ls_rs2 rs2_buf rs2 rs2_ls_b vdd vddd vss level_shifter
x_ls_rs3 rs3_buf rs3 rs3_ls_b vdd vddd vss level_shifter

* Shift the row resets onto the active-low gates of the reset PMOS
x_ls_rst0 rst0_buf rst0_ls rst0_b vdd vddd vss level_shifter
x_ls_rst1 rst1_buf rst1_ls rst1_b vdd vddd vss level_shifter
x_ls_rst2 rst2_buf rst2_ls rst2_b vdd vddd vss level_shifter
x_ls_rst3 rst3_buf rst3_ls rst3_b vdd vddd vss level_shifter

* Shift the drain selects and reset switches
x_ls_dsel0 dsel0_buf dsel0 dsel0_b vdd vddd vss level_shifter
x_ls_dsel1 dsel1_buf dsel1 dsel1_b vdd vddd vss level_shifter
x_ls_dsel2 dsel2_buf dsel2 dsel2_b vdd vddd vss level_shifter
x_ls_dsel3 dsel3_buf dsel3 dsel3_b vdd vddd vss level_shifter
x_ls_sr1 sr1_buf sr1 sr1_b vdd vddd vss level_shifter
x_ls_sr2 sr2_buf sr2 sr2_b vdd vddd vss level_shifter

* Shift the gain selects, and drive each gain switch and its bank tie break-before-make
x_ls_g1 g1_buf g1_ls g1_ls_b vdd vddd vss level_shifter
x_gain1 g1_ls g1 tie1 vdd vss gain_driver
x_ls_g2 g2_buf g2_ls g2_ls_b vdd vddd vss level_shifter
x_gain2 g2_ls g2 tie2 vdd vss gain_driver

* Shift and delay the summing-stage input switches so that SR2 always opens first
x_ls_csa0 csa0_buf csa0_ls csa0_ls_b vdd vddd vss level_shifter
x_delay_csa0 csa0_ls csa0 csa0_b vdd vss delay_cell
x_ls_csa1 csa1_buf csa1_ls csa1_ls_b vdd vddd vss level_shifter
x_delay_csa1 csa1_ls csa1 csa1_b vdd vss delay_cell
x_ls_csa2 csa2_buf csa2_ls csa2_ls_b vdd vddd vss level_shifter
x_delay_csa2 csa2_ls csa2 csa2_b vdd vss delay_cell
x_ls_csa3 csa3_buf csa3_ls csa3_ls_b vdd vddd vss level_shifter
x_delay_csa3 csa3_ls csa3 csa3_b vdd vss delay_cell
x_ls_csb0 csb0_buf csb0_ls csb0_ls_b vdd vddd vss level_shifter
x_delay_csb0 csb0_ls csb0 csb0_b vdd vss delay_cell
x_ls_csb1 csb1_buf csb1_ls csb1_ls_b vdd vddd vss level_shifter
x_delay_csb1 csb1_ls csb1 csb1_b vdd vss delay_cell
x_ls_csb2 csb2_buf csb2_ls csb2_ls_b vdd vddd vss level_shifter
x_delay_csb2 csb2_ls csb2 csb2_b vdd vss delay_cell
x_ls_csb3 csb3_buf csb3_ls csb3_ls_b vdd vddd vss level_shifter
x_delay_csb3 csb3_ls csb3 csb3_b vdd vss delay_cell

.ends control
