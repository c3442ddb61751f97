* drawn column stage linearity

.include $ROOT/spice/column_amp.spice

.param tr=3n
.param margin=0.02 step=0.1

* Pixel figures at each locked corner, picked by the corner's supply (3.0 V ss_cold, 3.3 V tt, 3.6 V ff_hot)
* because signoff passes no process name. The follower impedance at mid swing comes from
* `signoff sim records/pixel_drive.toml pixel_drive --corner C` (ss_cold 72.75k, tt 84.34k, ff_hot 98.52k,
* each within 3% over the swing), which also gives the OTA bias current, 10.000 uA at every corner.
* The dark level comes from `signoff sim signoff/fourhaar.toml column_linearity --corner C`.
.param dark={vdd < 3.15 ? 1.3648 : vdd > 3.45 ? 1.5462 : 1.4498}
.param rfollow={vdd < 3.15 ? 72.75e3 : vdd > 3.45 ? 98.52e3 : 84.34e3}
.param vaps_set={dark + margin}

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

* Pixel output as seen by its plate. The row is selected in A, so the plate follows the pixel
* from 1.05 us to 1.55 us of every 2 us conversion and is held at VAPS otherwise. The pixel is
* reset in C and D, 0.1 V deeper each time, so the nine conversions swing 0 to 0.8 V below the dark level.
* The plate sees the follower's impedance in B to D as well, where the row switch (about 0.75k) holds it.
.subckt follower_drive plate vaps
vlevel level vaps pwl(0 0
+ 1.05u 0 {1.05u+tr} {-margin} 1.55u {-margin} {1.55u+tr} 0
+ 3.05u 0 {3.05u+tr} {-margin-step} 3.55u {-margin-step} {3.55u+tr} 0
+ 5.05u 0 {5.05u+tr} {-margin-2*step} 5.55u {-margin-2*step} {5.55u+tr} 0
+ 7.05u 0 {7.05u+tr} {-margin-3*step} 7.55u {-margin-3*step} {7.55u+tr} 0
+ 9.05u 0 {9.05u+tr} {-margin-4*step} 9.55u {-margin-4*step} {9.55u+tr} 0
+ 11.05u 0 {11.05u+tr} {-margin-5*step} 11.55u {-margin-5*step} {11.55u+tr} 0
+ 13.05u 0 {13.05u+tr} {-margin-6*step} 13.55u {-margin-6*step} {13.55u+tr} 0
+ 15.05u 0 {15.05u+tr} {-margin-7*step} 15.55u {-margin-7*step} {15.55u+tr} 0
+ 17.05u 0 {17.05u+tr} {-margin-8*step} 17.55u {-margin-8*step} {17.55u+tr} 0)
rout level plate {rfollow}
.ends follower_drive

* Plates
xdrive0 pix0 vaps follower_drive
xdrive1 pix1 vaps follower_drive
xdrive2 pix2 vaps follower_drive
xdrive3 pix3 vaps follower_drive

* Column stage at the highest gain (SR1 in A)
vsr1 sr1_s vss pwl(0 {vdd} 1.49u {vdd} {1.49u+tr} 0 3.05u 0 {3.05u+tr} {vdd} 3.49u {vdd}) r=1.49u
rsr1 sr1_s sr1 1k
rg1 g1 vss 1k
rtie1 tie1 vdd 1k
xcolumn pix0 pix1 pix2 pix3 amp vref ib sr1 g1 tie1 vdd vss column_amp
cw_amp amp vss 30f

* Next stage as one summing input (CSA in C, CSB in A, B and D, each 10 ns after its clock edge)
vcsa csa_s vss pwl(0 0 2.06u 0 {2.06u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 4.06u 0) r=2.06u
rcsa csa_s csa 1k
vcsb csb_s vss pwl(0 {vdd} 1.5u {vdd} {1.5u+tr} 0 1.56u 0 {1.56u+tr} {vdd} 2.0u {vdd} {2.0u+tr} 0
+ 2.56u 0 {2.56u+tr} {vdd} 3.0u {vdd} {3.0u+tr} 0 3.06u 0 {3.06u+tr} {vdd} 3.5u {vdd}) r=1.5u
rcsb csb_s csb 1k

* Summing input switches, the kit devices of transmission_gate with its sizes and junction areas
xcsa_inv_p csa_b csa vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsa_inv_n csa_b csa vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsa_n amp csa plate vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsa_p plate csa_b amp vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsb_inv_p csb_b csb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcsb_inv_n csb_b csb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsb_n vref csb plate vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsb_p plate csb_b vref vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Summing input capacitors
xcin0 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3 vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
cw_plate plate vss 20f

.control
set num_threads=1
save v(sr1) v(csa) v(amp) v(vref) v(vaps) v(pix0) v(pix1) v(pix2) v(pix3)

* Sweep nine swings from 0 to 0.8 V
tran 5n 18.6u
rusage all
set wr_singlescale
set wr_vecnames
wrdata column_linearity.dat v(sr1) v(csa) v(amp) v(vref) v(vaps) v(pix0) v(pix1) v(pix2) v(pix3)
.endc
.end
