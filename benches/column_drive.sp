* column stage drive of a summing input

.include $ROOT/spice/column_amp.spice

.param tr=3n swing=0.8 vaps_set=1.42

* Row switch resistance at each locked corner, picked by the corner's supply (3.0 V ss_cold,
* 3.3 V tt, 3.6 V ff_hot), from `signoff sim records/pixel_drive.toml pixel_drive --corner C`
.param rrow={vdd < 3.15 ? 847.73 : vdd > 3.45 ? 732.81 : 745.41}

* Supplies, references through their source resistance, and the bias current
vvss vss 0 0
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss 1.6
rvref vref_s vref 50
vvaps vaps_s vss {vaps_set}
rvaps vaps_s vaps 50
iib vdd ib 10u

* Decoupling of VREF and VAPS
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps0 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps1 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps2 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdaps3 vaps vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Plates of four +1 rows, at the full swing in A and pulled to VAPS by the row switches from the
* PHI2 rise of B. The follower's impedance in A is left out, because SR1 is closed then.
vlevel level vaps pwl(0 {-swing} 0.55u {-swing} {0.55u+tr} 0)
rrow0 level pix0 {rrow}
rrow1 level pix1 {rrow}
rrow2 level pix2 {rrow}
rrow3 level pix3 {rrow}

* Column stage at the highest gain, SR1 opened at the PHI1 fall of A
vsr1 sr1_s vss pwl(0 {vdd} 0.49u {vdd} {0.49u+tr} 0)
rsr1 sr1_s sr1 1k
rg1 g1 vss 1k
rtie1 tie1 vdd 1k
xcolumn pix0 pix1 pix2 pix3 amp vref ib sr1 g1 tie1 vdd vss column_amp
cw_amp amp vss 30f

* One summing input, its CSA open and its CSB closed as for a +1 column outside C. These are the
* kit devices of transmission_gate with its sizes and junction areas.
vcsb csb vss {vdd}
xcsa_inv_p csa_b vss vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsa_inv_n csa_b vss vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsa_n amp vss plate vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsa_p plate csa_b amp vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsb_inv_p csb_b csb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsb_inv_n csb_b csb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsb_n vref csb plate vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsb_p plate csb_b vref vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcin0 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
cw_plate plate vss 20f

* Step 1 uA into the held output at 1.5 us, with a 1 ns edge
iinject vss amp pwl(0 0 1.5u 0 1.501u 1u)

.control
set num_threads=1
save v(amp) v(vref)

tran 1n 2u
rusage all

* Fit a resistance to the final step and a time constant to the 63% point. The response is a
* single pole, so the time constant gives the node's capacitance.
meas tran vamp_hold find v(amp) at=1.499u
meas tran vref_hold find v(vref) at=1.499u
meas tran vamp_final find v(amp) at=2u
let rout = (vamp_final - vamp_hold)/1u
let v63 = vamp_hold + 0.632*(vamp_final - vamp_hold)
meas tran t63 when v(amp)=$&v63 rise=1 td=1.5u
let tau = t63 - 1.5005u
let tau_ns = tau*1e9
let cout = tau/rout
let held = vamp_hold - vref_hold
echo "held_v = $&held"
echo "rout_ohm = $&rout"
echo "tau_ns = $&tau_ns"
echo "cout_f = $&cout"
.endc
.end
