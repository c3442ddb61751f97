* Summing stage

* Input capacitors, C2 bank, SR2 and G2 around the summing node
.subckt summing_network amp0 amp1 amp2 amp3 sumn out vref sr2 csa0 csa1 csa2 csa3
+ csb0 csb1 csb2 csb3 g2 tie vdd vss

* Column 0 input: 4 units, bottom plate to Vamp(0) by CSA or to VREF by CSB
xcin0_0 sumn plate0 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin0_1 sumn plate0 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin0_2 sumn plate0 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin0_3 sumn plate0 cap_cmim w=5.72u l=5.72u mm_ok=1
xcsa0 amp0 plate0 csa0 vdd vss transmission_gate
xcsb0 vref plate0 csb0 vdd vss transmission_gate

* Column 1 input: 4 units, bottom plate to Vamp(1) by CSA or to VREF by CSB
xcin1_0 sumn plate1 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1_1 sumn plate1 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1_2 sumn plate1 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin1_3 sumn plate1 cap_cmim w=5.72u l=5.72u mm_ok=1
xcsa1 amp1 plate1 csa1 vdd vss transmission_gate
xcsb1 vref plate1 csb1 vdd vss transmission_gate

* Column 2 input: 4 units, bottom plate to Vamp(2) by CSA or to VREF by CSB
xcin2_0 sumn plate2 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2_1 sumn plate2 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2_2 sumn plate2 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin2_3 sumn plate2 cap_cmim w=5.72u l=5.72u mm_ok=1
xcsa2 amp2 plate2 csa2 vdd vss transmission_gate
xcsb2 vref plate2 csb2 vdd vss transmission_gate

* Column 3 input: 4 units, bottom plate to Vamp(3) by CSA or to VREF by CSB
xcin3_0 sumn plate3 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3_1 sumn plate3 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3_2 sumn plate3 cap_cmim w=5.72u l=5.72u mm_ok=1
xcin3_3 sumn plate3 cap_cmim w=5.72u l=5.72u mm_ok=1
xcsa3 amp3 plate3 csa3 vdd vss transmission_gate
xcsb3 vref plate3 csb3 vdd vss transmission_gate

* C2 fixed part, 16 units
xc2f0 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f1 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f2 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f3 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f4 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f5 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f6 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f7 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f8 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f9 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f10 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f11 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f12 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f13 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f14 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2f15 sumn out cap_cmim w=5.72u l=5.72u mm_ok=1

* C2 switched part, 48 units behind G2
xc2s0 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s1 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s2 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s3 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s4 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s5 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s6 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s7 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s8 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s9 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s10 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s11 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s12 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s13 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s14 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s15 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s16 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s17 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s18 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s19 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s20 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s21 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s22 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s23 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s24 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s25 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s26 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s27 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s28 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s29 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s30 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s31 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s32 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s33 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s34 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s35 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s36 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s37 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s38 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s39 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s40 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s41 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s42 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s43 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s44 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s45 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s46 bank out cap_cmim w=5.72u l=5.72u mm_ok=1
xc2s47 bank out cap_cmim w=5.72u l=5.72u mm_ok=1

* G2 as eight gates in parallel: 2.4 pF behind the switch settles in about 10 ns
xg2a sumn bank g2 vdd vss transmission_gate
xg2b sumn bank g2 vdd vss transmission_gate
xg2c sumn bank g2 vdd vss transmission_gate
xg2d sumn bank g2 vdd vss transmission_gate
xg2e sumn bank g2 vdd vss transmission_gate
xg2f sumn bank g2 vdd vss transmission_gate
xg2g sumn bank g2 vdd vss transmission_gate
xg2h sumn bank g2 vdd vss transmission_gate

* Tie the idle bank to the output, so that its units hold no charge and the bank node has a DC path
xtie bank out tie vdd vss transmission_gate

* SR2 across C2
xsr2 sumn out sr2 vdd vss transmission_gate

.ends summing_network

* Summing stage: OTA with its feedback network
.subckt summing_amp amp0 amp1 amp2 amp3 out vref ib sr2 csa0 csa1 csa2 csa3
+ csb0 csb1 csb2 csb3 g2 tie vdd vss
xota vref sumn out ib vdd vss ota
xnet amp0 amp1 amp2 amp3 sumn out vref sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie vdd vss
+ summing_network
.ends summing_amp
