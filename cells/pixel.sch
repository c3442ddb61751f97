v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3T pixel with row switch to VAPS} 0 -420 0 0 0.4 0.4 {}
T {reset PMOS 0.5/0.4: hard reset from the column drain,
kept small so its injection onto PD stays near 10 mV} 60 -350 0 0 0.2 0.2 {}
T {follower 1/0.5: 0.4 uA in moderate inversion,
small gate load on PD} 260 -200 0 0 0.2 0.2 {}
T {row switch 4/0.45: carries the 0.4 uA bias from VAPS
with under 0.5 mV drop at ss_cold} 460 -80 0 0 0.2 0.2 {}
T {bias 1/2: subthreshold 0.4 uA from vpix,
stays saturated down to 0.15 V} 260 110 0 0 0.2 0.2 {}
T {wire: out line to substrate, 0.5 fF} 460 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=pd}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=rd}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=rst_b}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=rs}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vaps}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=vpix}
C {opin.sym} -200 -120 0 0 {name=p7 lab=out}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 0 {name=M1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 60 -330 0 0 {name=l1 lab=rd}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=rst_b}
C {lab_pin.sym} 60 -270 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 60 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -150 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -150 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 260 -120 0 0 {name=l7 lab=out}
C {lab_pin.sym} 260 -150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -30 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 460 -60 0 0 {name=l9 lab=out}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=rs}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=vaps}
C {lab_pin.sym} 460 -30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 220 60 0 0 {name=l14 lab=vpix}
C {lab_pin.sym} 260 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 60 0 0 {name=l16 lab=vss}
C {capa.sym} 640 0 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l18 lab=vss}
