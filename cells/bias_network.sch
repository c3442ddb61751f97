v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias network: cascoded PMOS mirrors from ibias} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -570 0 0 {name=p2 lab=ib0}
C {opin.sym} -300 -540 0 0 {name=p3 lab=ib1}
C {opin.sym} -300 -510 0 0 {name=p4 lab=ib2}
C {opin.sym} -300 -480 0 0 {name=p5 lab=ib3}
C {opin.sym} -300 -450 0 0 {name=p6 lab=ib4}
C {opin.sym} -300 -420 0 0 {name=p7 lab=vpix}
C {iopin.sym} -300 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=MR l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 120 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -600 2 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 -570 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 120 -600 0 0 {name=l4 lab=vdd}
T {12/2 reference diode for the 10 uA drawn out of ibias} 170 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -480 0 0 {name=MRC l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 120 -510 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 80 -480 2 0 {name=l6 lab=ibias}
C {lab_pin.sym} 120 -450 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 120 -480 0 0 {name=l8 lab=vdd}
T {24/1 stacked diode: ibias is the cascode gate, nothing to start} 170 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -360 0 0 {name=MV l=2u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 120 -390 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 -360 2 0 {name=l10 lab=gate}
C {lab_pin.sym} 120 -330 0 0 {name=l11 lab=srcv}
C {lab_pin.sym} 120 -360 0 0 {name=l12 lab=vdd}
T {0.4 of MR: 4 uA for the pixel bias reference} 170 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -240 0 0 {name=MVC l=1u w=9.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.264p ad=1.824p ps=20.56u pd=10.36u}
C {lab_pin.sym} 120 -270 0 0 {name=l13 lab=srcv}
C {lab_pin.sym} 80 -240 2 0 {name=l14 lab=ibias}
C {lab_pin.sym} 120 -210 0 0 {name=l15 lab=vpix}
C {lab_pin.sym} 120 -240 0 0 {name=l16 lab=vdd}
T {cascode of MV} 170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -120 0 0 {name=MPIX l=2u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u}
C {lab_pin.sym} 120 -150 0 0 {name=l17 lab=vpix}
C {lab_pin.sym} 80 -120 2 0 {name=l18 lab=vpix}
C {lab_pin.sym} 120 -90 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 -120 0 0 {name=l20 lab=vss}
T {ten pixel bias units (1/2) at 0.4 uA each} 170 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CV0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=lcv0a lab=vpix}
C {lab_pin.sym} 100 730 0 0 {name=lcv0b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 700 0 0 {name=CV1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 670 0 0 {name=lcv1a lab=vpix}
C {lab_pin.sym} 180 730 0 0 {name=lcv1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 700 0 0 {name=CV2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=lcv2a lab=vpix}
C {lab_pin.sym} 260 730 0 0 {name=lcv2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 700 0 0 {name=CV3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 670 0 0 {name=lcv3a lab=vpix}
C {lab_pin.sym} 340 730 0 0 {name=lcv3b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 700 0 0 {name=CV4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=lcv4a lab=vpix}
C {lab_pin.sym} 420 730 0 0 {name=lcv4b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CV5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=lcv5a lab=vpix}
C {lab_pin.sym} 500 730 0 0 {name=lcv5b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 700 0 0 {name=CV6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=lcv6a lab=vpix}
C {lab_pin.sym} 580 730 0 0 {name=lcv6b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 700 0 0 {name=CV7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 670 0 0 {name=lcv7a lab=vpix}
C {lab_pin.sym} 660 730 0 0 {name=lcv7b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 700 0 0 {name=CV8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=lcv8a lab=vpix}
C {lab_pin.sym} 740 730 0 0 {name=lcv8b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 700 0 0 {name=CV9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=lcv9a lab=vpix}
C {lab_pin.sym} 820 730 0 0 {name=lcv9b lab=vss}
T {10 units of 50 fF (0.5 pF): hold vpix against row-switch kicks} 100 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -600 0 0 {name=MO0 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 540 -630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 500 -600 2 0 {name=l24 lab=gate}
C {lab_pin.sym} 540 -570 0 0 {name=l25 lab=src0}
C {lab_pin.sym} 540 -600 0 0 {name=l26 lab=vdd}
T {copy of MR: 10 uA for ib0} 590 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -480 0 0 {name=MOC0 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 540 -510 0 0 {name=l27 lab=src0}
C {lab_pin.sym} 500 -480 2 0 {name=l28 lab=ibias}
C {lab_pin.sym} 540 -450 0 0 {name=l29 lab=ib0}
C {lab_pin.sym} 540 -480 0 0 {name=l30 lab=vdd}
T {copy of MRC: holds MO0 at the Vds of MR} 590 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -600 0 0 {name=MO1 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 960 -630 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -600 2 0 {name=l32 lab=gate}
C {lab_pin.sym} 960 -570 0 0 {name=l33 lab=src1}
C {lab_pin.sym} 960 -600 0 0 {name=l34 lab=vdd}
T {copy of MR: 10 uA for ib1} 1010 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -480 0 0 {name=MOC1 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 960 -510 0 0 {name=l35 lab=src1}
C {lab_pin.sym} 920 -480 2 0 {name=l36 lab=ibias}
C {lab_pin.sym} 960 -450 0 0 {name=l37 lab=ib1}
C {lab_pin.sym} 960 -480 0 0 {name=l38 lab=vdd}
T {copy of MRC: holds MO1 at the Vds of MR} 1010 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -600 0 0 {name=MO2 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 1380 -630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1340 -600 2 0 {name=l40 lab=gate}
C {lab_pin.sym} 1380 -570 0 0 {name=l41 lab=src2}
C {lab_pin.sym} 1380 -600 0 0 {name=l42 lab=vdd}
T {copy of MR: 10 uA for ib2} 1430 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -480 0 0 {name=MOC2 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1380 -510 0 0 {name=l43 lab=src2}
C {lab_pin.sym} 1340 -480 2 0 {name=l44 lab=ibias}
C {lab_pin.sym} 1380 -450 0 0 {name=l45 lab=ib2}
C {lab_pin.sym} 1380 -480 0 0 {name=l46 lab=vdd}
T {copy of MRC: holds MO2 at the Vds of MR} 1430 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -600 0 0 {name=MO3 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 1800 -630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1760 -600 2 0 {name=l48 lab=gate}
C {lab_pin.sym} 1800 -570 0 0 {name=l49 lab=src3}
C {lab_pin.sym} 1800 -600 0 0 {name=l50 lab=vdd}
T {copy of MR: 10 uA for ib3} 1850 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -480 0 0 {name=MOC3 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1800 -510 0 0 {name=l51 lab=src3}
C {lab_pin.sym} 1760 -480 2 0 {name=l52 lab=ibias}
C {lab_pin.sym} 1800 -450 0 0 {name=l53 lab=ib3}
C {lab_pin.sym} 1800 -480 0 0 {name=l54 lab=vdd}
T {copy of MRC: holds MO3 at the Vds of MR} 1850 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MO4 l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 2220 -630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2180 -600 2 0 {name=l56 lab=gate}
C {lab_pin.sym} 2220 -570 0 0 {name=l57 lab=src4}
C {lab_pin.sym} 2220 -600 0 0 {name=l58 lab=vdd}
T {two copies of MR: 20 uA for ib4, the summing OTA, whose drawn output carries 0.6 pF of wiring} 2270 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -480 0 0 {name=MOC4 l=1u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 2220 -510 0 0 {name=l59 lab=src4}
C {lab_pin.sym} 2180 -480 2 0 {name=l60 lab=ibias}
C {lab_pin.sym} 2220 -450 0 0 {name=l61 lab=ib4}
C {lab_pin.sym} 2220 -480 0 0 {name=l62 lab=vdd}
T {two copies of MRC: hold MO4 at the Vds of MR} 2270 -500 0 0 0.15 0.15 {}
