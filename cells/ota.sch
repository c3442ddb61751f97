v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, NMOS input, biased from ib} -300 -700 0 0 0.4 0.4 {}
T {every bias comes from ib (10 uA in): about 63 uA from vdd plus ib} -300 -300 0 0 0.2 0.2 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -540 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -510 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -600 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 120 -630 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 -600 2 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -600 0 0 {name=l4 lab=vss}
T {5/2 diode taking ib, unit of the NMOS bias mirrors} 170 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -480 0 0 {name=MT l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 120 -510 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 80 -480 2 0 {name=l6 lab=ib}
C {lab_pin.sym} 120 -450 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 -480 0 0 {name=l8 lab=vss}
T {two MB1 units: 20 uA tail, L = 2u for output resistance} 170 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -360 0 0 {name=MB2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 120 -390 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 80 -360 2 0 {name=l10 lab=ib}
C {lab_pin.sym} 120 -330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 -360 0 0 {name=l12 lab=vss}
T {one unit: 10 uA out of the folding reference} 170 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=MB3 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 120 -270 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 80 -240 2 0 {name=l14 lab=ib}
C {lab_pin.sym} 120 -210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -240 0 0 {name=l16 lab=vss}
T {half unit: 5 uA out of the PMOS cascode bias} 170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=MPN l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 120 -150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -120 2 0 {name=l18 lab=vbp}
C {lab_pin.sym} 120 -90 0 0 {name=l19 lab=vbnc}
C {lab_pin.sym} 120 -120 0 0 {name=l20 lab=vdd}
T {5 uA into the NMOS cascode bias} 170 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -600 0 0 {name=MPB l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 540 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 500 -600 2 0 {name=l22 lab=vbp}
C {lab_pin.sym} 540 -570 0 0 {name=l23 lab=zb}
C {lab_pin.sym} 540 -600 0 0 {name=l24 lab=vdd}
T {half of MP1 at the same L: folding sources carry 2 x 10 uA} 590 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -480 0 0 {name=MPBC l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 540 -510 0 0 {name=l25 lab=zb}
C {lab_pin.sym} 500 -480 2 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 540 -450 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 540 -480 0 0 {name=l28 lab=vdd}
T {reference cascode: gives MPB the Vds of MP1} 590 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -360 0 0 {name=MPRA l=1.5u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.884p ad=0.884p ps=5.88u pd=5.88u}
C {lab_pin.sym} 540 -390 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 500 -360 2 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 540 -330 0 0 {name=l31 lab=rp}
C {lab_pin.sym} 540 -360 0 0 {name=l32 lab=vdd}
T {2.6/1.5 in triode: its drop sets about 0.3 V across MP1, MP2} 590 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=MPRB l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 540 -270 0 0 {name=l33 lab=rp}
C {lab_pin.sym} 500 -240 2 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 540 -210 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 540 -240 0 0 {name=l36 lab=vdd}
T {MC1 current density, so vbpc tracks the cascode Vgs} 590 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -120 0 0 {name=MNRA l=2u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 540 -150 0 0 {name=l37 lab=rn}
C {lab_pin.sym} 500 -120 2 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 540 -90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 -120 0 0 {name=l40 lab=vss}
T {1.4/2 in triode: its drop sets about 0.3 V across MN1, MN2} 590 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNRB l=2u w=14.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.896p ad=2.736p ps=30.16u pd=15.16u}
C {lab_pin.sym} 540 -30 0 0 {name=l41 lab=vbnc}
C {lab_pin.sym} 500 0 2 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 540 30 0 0 {name=l43 lab=rn}
C {lab_pin.sym} 540 0 0 0 {name=l44 lab=vss}
T {MN3 current density, so vbnc tracks the cascode Vgs} 590 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -600 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 960 -630 0 0 {name=l45 lab=f1}
C {lab_pin.sym} 920 -600 2 0 {name=l46 lab=inp}
C {lab_pin.sym} 960 -570 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 960 -600 0 0 {name=l48 lab=vss}
T {24/1 at 10 uA: gm 165 uS, 24 um2 for flicker, Cin near 50 fF} 1010 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -480 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 960 -510 0 0 {name=l49 lab=f2}
C {lab_pin.sym} 920 -480 2 0 {name=l50 lab=inn}
C {lab_pin.sym} 960 -450 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 960 -480 0 0 {name=l52 lab=vss}
T {matched to M1, four fingers each} 1010 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -360 0 0 {name=MP1 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 960 -390 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 -360 2 0 {name=l54 lab=vbp}
C {lab_pin.sym} 960 -330 0 0 {name=l55 lab=f1}
C {lab_pin.sym} 960 -360 0 0 {name=l56 lab=vdd}
T {32/1 at 21 uA: Vdsat 0.16 V, output reaches 2.5 V at 3.0 V} 1010 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -240 0 0 {name=MP2 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 960 -270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 -240 2 0 {name=l58 lab=vbp}
C {lab_pin.sym} 960 -210 0 0 {name=l59 lab=f2}
C {lab_pin.sym} 960 -240 0 0 {name=l60 lab=vdd}
T {matched to MP1} 1010 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -120 0 0 {name=MC1 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 960 -150 0 0 {name=l61 lab=f1}
C {lab_pin.sym} 920 -120 2 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 960 -90 0 0 {name=l63 lab=x1}
C {lab_pin.sym} 960 -120 0 0 {name=l64 lab=vdd}
T {24/0.5: low Vdsat, small capacitance on the folding node} 1010 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MC2 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 960 -30 0 0 {name=l65 lab=f2}
C {lab_pin.sym} 920 0 2 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 960 30 0 0 {name=l67 lab=out}
C {lab_pin.sym} 960 0 0 0 {name=l68 lab=vdd}
T {matched to MC1} 1010 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -600 0 0 {name=MN3 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1380 -630 0 0 {name=l69 lab=x1}
C {lab_pin.sym} 1340 -600 2 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 1380 -570 0 0 {name=l71 lab=y1}
C {lab_pin.sym} 1380 -600 0 0 {name=l72 lab=vss}
T {32/2: gain held down to 0.75 V, Vdsat 0.14 V} 1430 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -480 0 0 {name=MN4 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1380 -510 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1340 -480 2 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 1380 -450 0 0 {name=l75 lab=y2}
C {lab_pin.sym} 1380 -480 0 0 {name=l76 lab=vss}
T {matched to MN3} 1430 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -360 0 0 {name=MN1 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1380 -390 0 0 {name=l77 lab=y1}
C {lab_pin.sym} 1340 -360 2 0 {name=l78 lab=x1}
C {lab_pin.sym} 1380 -330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1380 -360 0 0 {name=l80 lab=vss}
T {16/1: Vdsat 0.14 V, short L keeps the mirror pole high} 1430 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -240 0 0 {name=MN2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1380 -270 0 0 {name=l81 lab=y2}
C {lab_pin.sym} 1340 -240 2 0 {name=l82 lab=x1}
C {lab_pin.sym} 1380 -210 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1380 -240 0 0 {name=l84 lab=vss}
T {matched to MN1} 1430 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -120 0 0 {name=CC0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 0 {name=lcc0a lab=out}
C {lab_pin.sym} 1360 -90 0 0 {name=lcc0b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 -120 0 0 {name=CC1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -150 0 0 {name=lcc1a lab=out}
C {lab_pin.sym} 1440 -90 0 0 {name=lcc1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 -120 0 0 {name=CC2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 0 {name=lcc2a lab=out}
C {lab_pin.sym} 1520 -90 0 0 {name=lcc2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -120 0 0 {name=CC3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -150 0 0 {name=lcc3a lab=out}
C {lab_pin.sym} 1600 -90 0 0 {name=lcc3b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 -120 0 0 {name=CC4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 0 {name=lcc4a lab=out}
C {lab_pin.sym} 1680 -90 0 0 {name=lcc4b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -120 0 0 {name=CC5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -150 0 0 {name=lcc5a lab=out}
C {lab_pin.sym} 1760 -90 0 0 {name=lcc5b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 -120 0 0 {name=CC6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 -150 0 0 {name=lcc6a lab=out}
C {lab_pin.sym} 1840 -90 0 0 {name=lcc6b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 -120 0 0 {name=CC7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 0 {name=lcc7a lab=out}
C {lab_pin.sym} 1920 -90 0 0 {name=lcc7b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -120 0 0 {name=CC8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -150 0 0 {name=lcc8a lab=out}
C {lab_pin.sym} 2000 -90 0 0 {name=lcc8b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 -120 0 0 {name=CC9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=lcc9a lab=out}
C {lab_pin.sym} 2080 -90 0 0 {name=lcc9b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 -120 0 0 {name=CC10 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -150 0 0 {name=lcc10a lab=out}
C {lab_pin.sym} 2160 -90 0 0 {name=lcc10b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 -120 0 0 {name=CC11 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -150 0 0 {name=lcc11a lab=out}
C {lab_pin.sym} 2240 -90 0 0 {name=lcc11b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 -120 0 0 {name=CC12 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -150 0 0 {name=lcc12a lab=out}
C {lab_pin.sym} 2320 -90 0 0 {name=lcc12b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -120 0 0 {name=CC13 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -150 0 0 {name=lcc13a lab=out}
C {lab_pin.sym} 2400 -90 0 0 {name=lcc13b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2480 -120 0 0 {name=CC14 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -150 0 0 {name=lcc14a lab=out}
C {lab_pin.sym} 2480 -90 0 0 {name=lcc14b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2560 -120 0 0 {name=CC15 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -150 0 0 {name=lcc15a lab=out}
C {lab_pin.sym} 2560 -90 0 0 {name=lcc15b lab=vss}
T {compensation, 16 units of 50 fF (0.8 pF): phase margin in reset at 120 fF load, and lower noise bandwidth} 1360 -60 0 0 0.15 0.15 {}
