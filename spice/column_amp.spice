* Column stage

* Cpix, C1 bank, SR1 and G1 around the column line
.subckt column_network pix0 pix1 pix2 pix3 coln out sr1 g1 tie vdd vss

* Cpix units: bottom plate on the pixel line, top plate on the column line
xcpix0 coln pix0 cap_cmim w=5.72u l=5.72u mm_ok=1
xcpix1 coln pix1 cap_cmim w=5.72u l=5.72u mm_ok=1
xcpix2 coln pix2 cap_cmim w=5.72u l=5.72u mm_ok=1
xcpix3 coln pix3 cap_cmim w=5.72u l=5.72u mm_ok=1

* C1 fixed part, 4 units
xc1f0 coln out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1f1 coln out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1f2 coln out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1f3 coln out cap_cmim w=5.72u l=5.72u mm_ok=1

* C1 switched part, 12 units behind G1
xc1s0 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s1 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s2 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s3 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s4 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s5 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s6 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s7 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s8 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s9 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s10 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc1s11 bank out cap_cmim w=5.72u l=5.72u mm_ok=1

* G1 as four gates in parallel: 600 fF behind the switch settles in a few ns
xg1a coln bank g1 vdd vss transmission_gate
xg1b coln bank g1 vdd vss transmission_gate
xg1c coln bank g1 vdd vss transmission_gate
xg1d coln bank g1 vdd vss transmission_gate

* Tie the idle bank to the output, so that its units hold no charge and the bank node has a DC path
xtie bank out tie vdd vss transmission_gate

* SR1 across C1
xsr1 coln out sr1 vdd vss transmission_gate

.ends column_network

* Column stage: OTA with its feedback network
.subckt column_amp pix0 pix1 pix2 pix3 out vref ib sr1 g1 tie vdd vss
xota vref coln out ib vdd vss ota
xnet pix0 pix1 pix2 pix3 coln out sr1 g1 tie vdd vss column_network
.ends column_amp
