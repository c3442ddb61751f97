v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CMOS switch with its own complement driver} 0 -420 0 0 0.4 0.4 {}
T {inverter 0.6/0.4 and 0.3/0.45: drives only the
switch PMOS gate, so it can be minimum size} 20 -340 0 0 0.2 0.2 {}
T {switch NMOS 0.3/0.45: minimum width to keep
its channel charge near 0.3 fC} 300 -220 0 0 0.2 0.2 {}
T {switch PMOS 0.6/0.4: twice the NMOS width, so the
two channel charges roughly cancel at 1.6 V} 300 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -260 0 0 {name=M1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 60 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l2 lab=en}
C {lab_pin.sym} 60 -230 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 60 -260 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -160 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 60 -190 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 60 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 60 -160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -160 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 300 -190 0 0 {name=l9 lab=a}
C {lab_pin.sym} 260 -160 0 0 {name=l10 lab=en}
C {lab_pin.sym} 300 -130 0 0 {name=l11 lab=b}
C {lab_pin.sym} 300 -160 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -10 0 0 {name=M4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 300 -40 0 0 {name=l13 lab=a}
C {lab_pin.sym} 260 -10 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 300 20 0 0 {name=l15 lab=b}
C {lab_pin.sym} 300 -10 0 0 {name=l16 lab=vdd}
