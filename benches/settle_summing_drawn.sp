* drawn summing stage settling

.include $ROOT/spice/summing_amp.spice

.param c2_units=16
.param tr=3n swing=0.8

* Loosen the Newton and time-step tests, and ground through 1 mohm as the summing deck does. Keep the
* 5 ns step cap: with 20 ns WOUT read 3 mV low 200 ns after the hold edge, though error_mv moved
* by only 17 uV.
.option trtol=20 abstol=1e-11 reltol=3e-4

* Column stage in hold at each locked corner, picked by the corner's supply (3.0 V ss_cold, 3.3 V tt,
* 3.6 V ff_hot). The extracted stage's output is a single pole, a resistance to the held level with a
* capacitance that includes 30 fF of wire to the summing input, from
* `signoff sim records/column_drive.toml column_drive --corner C` (ss_cold 14894 ohm and 1.3645 pF,
* tt 16232 ohm and 1.277 pF, ff_hot 18244 ohm and 1.1903 pF).
.param rcolumn={vdd < 3.15 ? 14894 : vdd > 3.45 ? 18244 : 16232}
.param ccolumn={vdd < 3.15 ? 1.3645p : vdd > 3.45 ? 1.1903p : 1.277p}

* Supplies, VREF through its source resistance, and the 20 uA that the bias network's ib4 mirror gives
rvss vss 0 1m
vvdd vdd_s vss {vdd}
rvdd vdd_s vdd 0.2
vvref vref_s vss 1.6
rvref vref_s vref 50
iib vdd ib 20u

* Decoupling of VREF
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref4 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref5 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref6 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref7 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1

* Column outputs of a full-scale LL, at VREF in A and held 0.8 V below it from the PHI2 rise of B
vheld held vref pwl(0 0 0.15u 0 {0.15u+tr} {-swing})
rcolumn0 held amp0 {rcolumn}
ccolumn0 amp0 vss {ccolumn}
rcolumn1 held amp1 {rcolumn}
ccolumn1 amp1 vss {ccolumn}
rcolumn2 held amp2 {rcolumn}
ccolumn2 amp2 vss {ccolumn}
rcolumn3 held amp3 {rcolumn}
ccolumn3 amp3 vss {ccolumn}

* Switch lines of a +1 column: SR2 in A and C, CSB in A, B and D, CSA in C. CSA and CSB switch 10 ns
* after their clock edges, so that SR2 opens first. The deck starts 90 ns before the PHI1 fall of A, from
* the operating point of A, and holds the D state to the end.
vsr2 sr2_s vss pwl(0 {vdd} 0.09u {vdd} {0.09u+tr} 0 0.65u 0 {0.65u+tr} {vdd} 1.09u {vdd} {1.09u+tr} 0)
rsr2 sr2_s sr2 1k
vcsa csa_s vss pwl(0 0 0.66u 0 {0.66u+tr} {vdd} 1.1u {vdd} {1.1u+tr} 0)
vcsb csb_s vss pwl(0 {vdd} 0.1u {vdd} {0.1u+tr} 0 0.16u 0 {0.16u+tr} {vdd} 0.6u {vdd} {0.6u+tr} 0
+ 1.16u 0 {1.16u+tr} {vdd})
rcsa0 csa_s csa0 1k
rcsb0 csb_s csb0 1k
rcsa1 csa_s csa1 1k
rcsb1 csb_s csb1 1k
rcsa2 csa_s csa2 1k
rcsb2 csb_s csb2 1k
rcsa3 csa_s csa3 1k
rcsb3 csb_s csb3 1k

* C2 setting
vg2 g2_s vss {c2_units > 16 ? vdd : 0}
rg2 g2_s g2 1k
vtie2 tie2_s vss {c2_units > 16 ? 0 : vdd}
rtie2 tie2_s tie2 1k

* Summing stage with 1 pF of the next stage
xsumming amp0 amp1 amp2 amp3 wout vref ib sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie2 vdd vss
+ summing_amp
cload wout vss 1p

.control
set num_threads=1
save v(vdd_s) v(csb0) v(wout)

tran 5n 2.2u
rusage all

* Read WOUT 400 ns after the hold edge, the PHI2 rise of D 10 ns before CSB closes, and long after
let vhalf = mean(v(vdd_s))/2
meas tran t_csb when v(csb0)=$&vhalf rise=2
let t_early = t_csb - 10n + 400n
let t_final = t_csb - 10n + 1u
meas tran wout_early find v(wout) at=$&t_early
meas tran wout_final find v(wout) at=$&t_final
let error = abs(wout_early - wout_final)*1e3
echo "error_mv = $&error"
.endc
.end
