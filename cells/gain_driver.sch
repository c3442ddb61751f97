v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain switch and bank tie, break-before-make} 0 -420 0 0 0.4 0.4 {}
T {Each output is fed back into the other's NOR, so a line rises only
after the other has fallen through two inverters} 0 -360 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -270 0 0 {name=p2 lab=on}
C {opin.sym} -300 -240 0 0 {name=p3 lab=tie}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -130 0 0 {name=lM1d lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=lM1g lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=lM1s lab=in_b}
C {lab_pin.sym} 20 -100 0 0 {name=lM1b lab=vdd}
T {input inverter} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 70 0 0 {name=lM2d lab=in_b}
C {lab_pin.sym} -20 100 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 20 130 0 0 {name=lM2s lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=lM2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -230 0 0 {name=lM3d lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=lM3g lab=in_b}
C {lab_pin.sym} 420 -170 0 0 {name=lM3s lab=na}
C {lab_pin.sym} 420 -200 0 0 {name=lM3b lab=vdd}
T {series pair twice the width of the NMOS} 480 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -130 0 0 {name=lM4d lab=na}
C {lab_pin.sym} 380 -100 0 0 {name=lM4g lab=tie}
C {lab_pin.sym} 420 -70 0 0 {name=lM4s lab=qa}
C {lab_pin.sym} 420 -100 0 0 {name=lM4b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 70 0 0 {name=lM5d lab=qa}
C {lab_pin.sym} 380 100 0 0 {name=lM5g lab=in_b}
C {lab_pin.sym} 420 130 0 0 {name=lM5s lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=lM5b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 170 0 0 {name=lM6d lab=qa}
C {lab_pin.sym} 380 200 0 0 {name=lM6g lab=tie}
C {lab_pin.sym} 420 230 0 0 {name=lM6s lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=lM6b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -130 0 0 {name=lM7d lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=lM7g lab=qa}
C {lab_pin.sym} 820 -70 0 0 {name=lM7s lab=qa_b}
C {lab_pin.sym} 820 -100 0 0 {name=lM7b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M8 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 70 0 0 {name=lM8d lab=qa_b}
C {lab_pin.sym} 780 100 0 0 {name=lM8g lab=qa}
C {lab_pin.sym} 820 130 0 0 {name=lM8s lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=lM8b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -130 0 0 {name=lM9d lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=lM9g lab=qa_b}
C {lab_pin.sym} 1220 -70 0 0 {name=lM9s lab=on}
C {lab_pin.sym} 1220 -100 0 0 {name=lM9b lab=vdd}
T {drives the gain switches of four stages and their wire} 1280 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 70 0 0 {name=lM10d lab=on}
C {lab_pin.sym} 1180 100 0 0 {name=lM10g lab=qa_b}
C {lab_pin.sym} 1220 130 0 0 {name=lM10s lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=lM10b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 370 0 0 {name=lM11d lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=lM11g lab=in}
C {lab_pin.sym} 420 430 0 0 {name=lM11s lab=nb}
C {lab_pin.sym} 420 400 0 0 {name=lM11b lab=vdd}
T {series pair twice the width of the NMOS} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 470 0 0 {name=lM12d lab=nb}
C {lab_pin.sym} 380 500 0 0 {name=lM12g lab=on}
C {lab_pin.sym} 420 530 0 0 {name=lM12s lab=qb}
C {lab_pin.sym} 420 500 0 0 {name=lM12b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 670 0 0 {name=lM13d lab=qb}
C {lab_pin.sym} 380 700 0 0 {name=lM13g lab=in}
C {lab_pin.sym} 420 730 0 0 {name=lM13s lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=lM13b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 770 0 0 {name=lM14d lab=qb}
C {lab_pin.sym} 380 800 0 0 {name=lM14g lab=on}
C {lab_pin.sym} 420 830 0 0 {name=lM14s lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=lM14b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=M15 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 470 0 0 {name=lM15d lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=lM15g lab=qb}
C {lab_pin.sym} 820 530 0 0 {name=lM15s lab=qb_b}
C {lab_pin.sym} 820 500 0 0 {name=lM15b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=M16 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 670 0 0 {name=lM16d lab=qb_b}
C {lab_pin.sym} 780 700 0 0 {name=lM16g lab=qb}
C {lab_pin.sym} 820 730 0 0 {name=lM16s lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=lM16b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 470 0 0 {name=lM17d lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=lM17g lab=qb_b}
C {lab_pin.sym} 1220 530 0 0 {name=lM17s lab=tie}
C {lab_pin.sym} 1220 500 0 0 {name=lM17b lab=vdd}
T {drives only the tie switches} 1280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 670 0 0 {name=lM18d lab=tie}
C {lab_pin.sym} 1180 700 0 0 {name=lM18g lab=qb_b}
C {lab_pin.sym} 1220 730 0 0 {name=lM18s lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=lM18b lab=vss}
T {4 and 8 um channels: a slow middle stage keeps
the other line off for a few ns at ff_hot} 880 -120 0 0 0.2 0.2 {}
T {as M7 and M8} 880 480 0 0 0.2 0.2 {}
