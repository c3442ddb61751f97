* pixel follower drive of a column plate

.param pd_level=2.3 rs_level=0 vaps_set=1.47

* Supplies, references through their source resistance, and the bias current
vvss vss 0 0
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss 1.6
rvref vref_s vref 50
vvaps vaps_s vss {vaps_set}
rvaps vaps_s vaps 50
iibias ibias vss 10u

* Bias network with one column OTA on ib0, metered
xbias ibias ib0 ib1 ib2 ib3 ib4 vpix vdd vss bias_network
vib ib0 ib_ota 0
xota vref ota_out ota_out ib_ota vdd vss ota
rib1 ib1 vss 90k
rib2 ib2 vss 90k
rib3 ib3 vss 90k
rib4 ib4 vss 90k

* One pixel with its plate on a Cpix unit to VREF. The photodiode is held by a source and misses the
* reset's injection, so the plate sits 18 to 29 mV below the linearity bench's dark level.
vpd pd vss {pd_level}
vrd rd vss 2.3
vrst rst_b vss {vdd}
vrs rs vss {rs_level*vdd}
xpix pd rd rst_b rs vaps vpix plate vdd vss pixel
xcpix vref plate cap_cmim w=5.72u l=5.72u mm_ok=1
iprobe vss plate dc 0 ac 1

.control
set num_threads=1

* Read the OTA bias current and the plate level with the photodiode at 2.3 V
op
let ib_na = i(vib)*1e9
let vaps_new = v(plate) + 0.02
set vaps_new = "$&vaps_new"
echo "ota_ib_na = $&ib_na"

* Step the photodiode down 115 mV at a time, about 0.1 V at the plate
foreach k 0 1 2 3 4 5 6 7 8
  let level = 2.3 - 0.115*$k
  alterparam pd_level=$&level
  reset
  op
  let vout = v(plate)
  echo "plate_v_$k = $&vout"
  ac lin 1 10k 10k
  let z = mag(v(plate))/1e3
  echo "follower_kohm_$k = $&z"
end

* Turn the row switch on, with VAPS 20 mV above that plate level
alterparam vaps_set=$vaps_new
alterparam pd_level=2.3
alterparam rs_level=1
reset
op
ac lin 1 10k 10k
let ron = mag(v(plate))
echo "row_switch_ohm = $&ron"
.endc
.end
