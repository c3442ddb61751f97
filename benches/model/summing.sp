* summing stage characterisation

* Four conversions of 2 us with every column +1: the column outputs at VREF and then 0.3 V below
* it at C2 = 16 units, and the same at C2 = 64 units
.param period=1u t_first=1u swing=-0.3

* Loosen the time-step test as settle_summing does. It moved no printed figure by more than
* 1 uV at tt, ss_cold and ff_hot.
.option trtol=20

* Ground through 1 mohm in place of a 0 V source. Such a source carries only the solver's
* residue of a few pA, which failed Newton's 1 pA current test at most time points.
rvss vss 0 1m

* Supplies and references through their source resistance, ramped up from 0 V
vvdd vdd_s vss pwl(0 0 300n {vdd})
rvdd vdd_s vdd 0.2
vvddd vddd_s vss pwl(0 0 300n {vddd})
rvddd vddd_s vddd 0.5
vvref vref_s vss pwl(0 0 300n 1.6)
rvref vref_s vref 50
iibias ibias vss pwl(0 0 300n 10u)

* Decoupling of VREF
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref4 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref5 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref6 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref7 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Bias network
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network

* Column outputs, each through the output resistance of a stage in hold
vamp amp_s vss pwl(0 0 300n 1.6 {t_first+2.2u} 1.6 {t_first+2.21u} {1.6+swing} {t_first+4.2u} {1.6+swing}
+ {t_first+4.21u} 1.6 {t_first+6.2u} 1.6 {t_first+6.21u} {1.6+swing})
ramp0 amp_s amp0 1k
cw_amp0 amp0 vss 30f
ramp1 amp_s amp1 1k
cw_amp1 amp1 vss 30f
ramp2 amp_s amp2 1k
cw_amp2 amp2 vss 30f
ramp3 amp_s amp3 1k
cw_amp3 amp3 vss 30f

* Logic levels as the sequencer drives them for a +1 column: SR2 in A and C, CSB in A, B and D,
* CSA in C, and G2 from the third conversion. CSB is the sum of three pulse trains.
vsr2_logic sr2_l vss pulse(0 {vddd} {t_first+50n} 2n 2n 438n {period})
vcsa_logic csa_l vss pulse(0 {vddd} {t_first+1.05u} 2n 2n 438n {2*period})
vcsb_a csb_1 vss pulse(0 {vddd} {t_first+50n} 2n 2n 438n {2*period})
vcsb_b csb_2 csb_1 pulse(0 {vddd} {t_first+0.55u} 2n 2n 438n {2*period})
vcsb_d csb_l csb_2 pulse(0 {vddd} {t_first+1.55u} 2n 2n 438n {2*period})
vg2_logic g2_l vss pwl(0 0 {t_first+4.05u} 0 {t_first+4.052u} {vddd})
x_buf_sr2 sr2_buf sr2_l vddd vss sg13g2_buf_2
x_buf_csa csa_buf csa_l vddd vss sg13g2_buf_2
x_buf_csb csb_buf csb_l vddd vss sg13g2_buf_2
x_buf_g2 g2_buf g2_l vddd vss sg13g2_buf_2
x_ls_sr2 sr2_buf sr2 sr2_b vdd vddd vss level_shifter
x_ls_csa csa_buf csa_ls csa_ls_b vdd vddd vss level_shifter
x_delay_csa csa_ls csa csa_b vdd vss delay_cell
x_ls_csb csb_buf csb_ls csb_ls_b vdd vddd vss level_shifter
x_delay_csb csb_ls csb csb_b vdd vss delay_cell
x_ls_g2 g2_buf g2_ls g2_ls_b vdd vddd vss level_shifter
x_gain2 g2_ls g2 tie2 vdd vss gain_driver

* Summing stage with 1 pF of the next stage, every column on the same switch drivers
xsumming amp0 amp1 amp2 amp3 wout vref ib4 sr2 csa csa csa csa csb csb csb csb g2 tie2 vdd vss
+ summing_amp
cload wout vss 1p

.control
set num_threads=1
save v(wout) v(vref) v(amp0)
* Start from a supply ramp with uic, because the gain driver's latch has no unique operating point
tran 5n 9u 0 20n uic
* Read each conversion at the end of C, where SR2 still holds WOUT at VREF, and at VALID's fall
meas tran wout_reset_0 find v(wout) at=2.48u
meas tran vref_reset_0 find v(vref) at=2.48u
meas tran wout_hold_0 find v(wout) at=2.99u
meas tran vref_hold_0 find v(vref) at=2.99u
meas tran inputs_0 find v(amp0) at=2.49u
let output_reset_0 = wout_reset_0 - vref_reset_0
let output_hold_0 = wout_hold_0 - vref_hold_0
let column_inputs_0 = 4*(inputs_0 - vref_hold_0)
echo "summing_reset_v_0 = $&output_reset_0"
echo "summing_hold_v_0 = $&output_hold_0"
echo "summing_inputs_v_0 = $&column_inputs_0"
meas tran wout_reset_1 find v(wout) at=4.48u
meas tran vref_reset_1 find v(vref) at=4.48u
meas tran wout_hold_1 find v(wout) at=4.99u
meas tran vref_hold_1 find v(vref) at=4.99u
meas tran inputs_1 find v(amp0) at=4.49u
let output_reset_1 = wout_reset_1 - vref_reset_1
let output_hold_1 = wout_hold_1 - vref_hold_1
let column_inputs_1 = 4*(inputs_1 - vref_hold_1)
echo "summing_reset_v_1 = $&output_reset_1"
echo "summing_hold_v_1 = $&output_hold_1"
echo "summing_inputs_v_1 = $&column_inputs_1"
meas tran wout_reset_2 find v(wout) at=6.48u
meas tran vref_reset_2 find v(vref) at=6.48u
meas tran wout_hold_2 find v(wout) at=6.99u
meas tran vref_hold_2 find v(vref) at=6.99u
meas tran inputs_2 find v(amp0) at=6.49u
let output_reset_2 = wout_reset_2 - vref_reset_2
let output_hold_2 = wout_hold_2 - vref_hold_2
let column_inputs_2 = 4*(inputs_2 - vref_hold_2)
echo "summing_reset_v_2 = $&output_reset_2"
echo "summing_hold_v_2 = $&output_hold_2"
echo "summing_inputs_v_2 = $&column_inputs_2"
meas tran wout_reset_3 find v(wout) at=8.48u
meas tran vref_reset_3 find v(vref) at=8.48u
meas tran wout_hold_3 find v(wout) at=8.99u
meas tran vref_hold_3 find v(vref) at=8.99u
meas tran inputs_3 find v(amp0) at=8.49u
let output_reset_3 = wout_reset_3 - vref_reset_3
let output_hold_3 = wout_hold_3 - vref_hold_3
let column_inputs_3 = 4*(inputs_3 - vref_hold_3)
echo "summing_reset_v_3 = $&output_reset_3"
echo "summing_hold_v_3 = $&output_hold_3"
echo "summing_inputs_v_3 = $&column_inputs_3"

* Gain at each C2 setting against 4 Cpix/C2, with the injection of the zero conversion taken out
let gain_16 = (output_hold_1 - output_reset_1 - output_hold_0 + output_reset_0)/column_inputs_1
let gain_64 = (output_hold_3 - output_reset_3 - output_hold_2 + output_reset_2)/column_inputs_3
let error_16 = abs(gain_16/0.25 - 1)*100
let error_64 = abs(gain_64/0.0625 - 1)*100
let gain_error = error_16
if error_64 > error_16
  let gain_error = error_64
end
echo "gain_16 = $&gain_16"
echo "gain_64 = $&gain_64"
echo "gain_error_pct = $&gain_error"
.endc
.end
