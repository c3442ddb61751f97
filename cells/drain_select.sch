v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {column reset drain to VRST or VTEST} 0 -420 0 0 0.4 0.4 {}
T {inverter 1/0.4 and 0.5/0.45: local complement, so one
select line decides both paths and they never overlap for long} 20 -360 0 0 0.2 0.2 {}
T {VRST path 2/0.4 PMOS with 1/0.45 NMOS: resets four
photodiodes of about 20 fF in well under 1 us} 300 -240 0 0 0.2 0.2 {}
T {VTEST path, same sizes: passes 1.45 to 2.3 V} 560 -240 0 0 0.2 0.2 {}
T {wire: reset drain line along the column to substrate, 2 fF} 300 120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=rd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vrst}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vtest}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=sel}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -260 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 60 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 60 -230 0 0 {name=l3 lab=sel_b}
C {lab_pin.sym} 60 -260 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -160 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 60 -190 0 0 {name=l5 lab=sel_b}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 60 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 60 -160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -160 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 -190 0 0 {name=l9 lab=vrst}
C {lab_pin.sym} 260 -160 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 300 -130 0 0 {name=l11 lab=rd}
C {lab_pin.sym} 300 -160 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -40 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 -70 0 0 {name=l13 lab=rd}
C {lab_pin.sym} 260 -40 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 300 -10 0 0 {name=l15 lab=vrst}
C {lab_pin.sym} 300 -40 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -160 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 560 -190 0 0 {name=l17 lab=vtest}
C {lab_pin.sym} 520 -160 0 0 {name=l18 lab=sel_b}
C {lab_pin.sym} 560 -130 0 0 {name=l19 lab=rd}
C {lab_pin.sym} 560 -160 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 -70 0 0 {name=l21 lab=rd}
C {lab_pin.sym} 520 -40 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 560 -10 0 0 {name=l23 lab=vtest}
C {lab_pin.sym} 560 -40 0 0 {name=l24 lab=vss}
C {capa.sym} 300 90 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 60 0 0 {name=l25 lab=rd}
C {lab_pin.sym} 300 120 0 0 {name=l26 lab=vss}
