v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch delay for CSA and CSB} -40 -480 0 0 0.5 0.5 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=in}
C {opin.sym} -300 -320 0 0 {name=p2 lab=out}
C {opin.sym} -300 -280 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=slow1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 um channel into 50 fF, about 5 ns rising at tt} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=slow1}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 um channel into 50 fF, about 5 ns falling at tt} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {one 50 fF unit, the delay load} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 520 -70 0 1 {name=l11 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 480 -100 0 0 {name=l12 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 520 -130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {as M1, so each edge sees one slow rise and one slow fall} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M4
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 520 70 0 1 {name=l15 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 480 100 0 0 {name=l16 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 520 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {as M2} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l19 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 700 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one 50 fF unit, the delay load} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 1020 -70 0 1 {name=l21 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 980 -100 0 0 {name=l22 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1020 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {sharpens the slow ramp of slow2} 1090 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 1020 70 0 1 {name=l25 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 980 100 0 0 {name=l26 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1020 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half the PMOS width for balanced edges} 1090 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M7
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 1420 -70 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -100 0 0 {name=l30 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1420 -130 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives a switch gate and its wire} 1490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 1420 70 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1420 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half the PMOS width for balanced edges} 1490 80 0 0 0.2 0.2 {}
