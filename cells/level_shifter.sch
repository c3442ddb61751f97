v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to VDD level shifter} -40 -480 0 0 0.5 0.5 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=in}
C {opin.sym} -300 -320 0 0 {name=p2 lab=out}
C {opin.sym} -300 -280 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=vddd}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {twice the NMOS width for a balanced 1.2 V inverter} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small: drives one latch gate only} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M3
l=1u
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
C {lab_pin.sym} 520 -70 0 1 {name=l9 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 480 -100 0 0 {name=l10 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 -130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {long and narrow, so the 1.2 V pull-down wins at ss, -20 C, VDDD 1.08 V} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M4
l=1u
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
C {lab_pin.sym} 920 -70 0 1 {name=l13 sig_type=std_logic lab=latch}
C {lab_pin.sym} 880 -100 0 0 {name=l14 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches M3} 990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M5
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
C {lab_pin.sym} 520 70 0 1 {name=l17 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 480 100 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {about 60 uA at a 1.08 V gate, several times M3} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M6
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
C {lab_pin.sym} 920 70 0 1 {name=l21 sig_type=std_logic lab=latch}
C {lab_pin.sym} 880 100 0 0 {name=l22 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 920 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M5} 990 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M7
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
C {lab_pin.sym} 1320 -70 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1320 -130 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives a row line of four 4/0.45 gates and wire in about 1 ns} 1390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M8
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
C {lab_pin.sym} 1320 70 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 100 0 0 {name=l30 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1320 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half the PMOS width for balanced edges} 1390 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=M9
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
C {lab_pin.sym} 1720 -70 0 1 {name=l33 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1680 -100 0 0 {name=l34 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1720 -130 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {same drive as M7 for the complement} 1790 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=M10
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
C {lab_pin.sym} 1720 70 0 1 {name=l37 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1680 100 0 0 {name=l38 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1720 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {same drive as M8 for the complement} 1790 80 0 0 0.2 0.2 {}
