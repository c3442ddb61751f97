* bias start-up after the supply ramp

* Ramp the supplies, with the reference current on from t = 0
vvss vss 0 0
vvdd vdd_s vss pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.2
vvref vref_s vss pwl(0 0 1u 1.6)
rvref vref_s vref 50
xdref0 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref1 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref2 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
xdref3 vref vss cap_cmim w=5.72u l=5.72u mm_ok=1
iibias ibias vss 10u

* Bias network under test
xbias ibias ib0_m ib1_m ib2_m ib3_m ib4_m vpix vdd vss bias_network

* Load ib0 to ib3 with column OTAs and ib4 with the summing OTA, each as a follower
vmib0 ib0_m ib0 0
xota0 vref out0 out0 ib0 vdd vss ota
vmib1 ib1_m ib1 0
xota1 vref out1 out1 ib1 vdd vss ota
vmib2 ib2_m ib2 0
xota2 vref out2 out2 ib2 vdd vss ota
vmib3 ib3_m ib3 0
xota3 vref out3 out3 ib3 vdd vss ota
vmib4 ib4_m ib4 0
xota4 vref out4 out4 ib4 vdd vss ota
cload0 out0 vss 120f
cload1 out1 vss 120f
cload2 out2 vss 120f
cload3 out3 vss 120f
cload4 out4 vss 1p

* Load vpix with sixteen pixel bias transistors drained from 1.4 V
vdrain drain vss 1.4
vmpix0 drain d0 0
xmpix0 d0 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix1 drain d1 0
xmpix1 d1 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix2 drain d2 0
xmpix2 d2 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix3 drain d3 0
xmpix3 d3 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix4 drain d4 0
xmpix4 d4 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix5 drain d5 0
xmpix5 d5 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix6 drain d6 0
xmpix6 d6 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix7 drain d7 0
xmpix7 d7 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix8 drain d8 0
xmpix8 d8 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix9 drain d9 0
xmpix9 d9 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix10 drain d10 0
xmpix10 d10 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix11 drain d11 0
xmpix11 d11 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix12 drain d12 0
xmpix12 d12 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix13 drain d13 0
xmpix13 d13 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix14 drain d14 0
xmpix14 d14 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmpix15 drain d15 0
xmpix15 d15 vpix vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vmib0) i(vmib1) i(vmib2) i(vmib3) i(vmib4) i(vmpix0) i(vmpix1) i(vmpix2) i(vmpix3) i(vmpix4) i(vmpix5) i(vmpix6) i(vmpix7) i(vmpix8) i(vmpix9) i(vmpix10) i(vmpix11) i(vmpix12) i(vmpix13) i(vmpix14) i(vmpix15) v(vdd) v(vpix) v(ibias)
tran 5n 100u 0 20n

* Compare each current 10 us after the ramp with its value at the end
let worst = 0
meas tran vmib0_early find i(vmib0) at=11u
meas tran vmib0_final avg i(vmib0) from=90u to=100u
let err = 100*abs(vmib0_early - vmib0_final)/abs(vmib0_final)
if err > worst
  let worst = err
end
meas tran vmib1_early find i(vmib1) at=11u
meas tran vmib1_final avg i(vmib1) from=90u to=100u
let err = 100*abs(vmib1_early - vmib1_final)/abs(vmib1_final)
if err > worst
  let worst = err
end
meas tran vmib2_early find i(vmib2) at=11u
meas tran vmib2_final avg i(vmib2) from=90u to=100u
let err = 100*abs(vmib2_early - vmib2_final)/abs(vmib2_final)
if err > worst
  let worst = err
end
meas tran vmib3_early find i(vmib3) at=11u
meas tran vmib3_final avg i(vmib3) from=90u to=100u
let err = 100*abs(vmib3_early - vmib3_final)/abs(vmib3_final)
if err > worst
  let worst = err
end
meas tran vmib4_early find i(vmib4) at=11u
meas tran vmib4_final avg i(vmib4) from=90u to=100u
let err = 100*abs(vmib4_early - vmib4_final)/abs(vmib4_final)
if err > worst
  let worst = err
end
meas tran vmpix0_early find i(vmpix0) at=11u
meas tran vmpix0_final avg i(vmpix0) from=90u to=100u
let err = 100*abs(vmpix0_early - vmpix0_final)/abs(vmpix0_final)
if err > worst
  let worst = err
end
meas tran vmpix1_early find i(vmpix1) at=11u
meas tran vmpix1_final avg i(vmpix1) from=90u to=100u
let err = 100*abs(vmpix1_early - vmpix1_final)/abs(vmpix1_final)
if err > worst
  let worst = err
end
meas tran vmpix2_early find i(vmpix2) at=11u
meas tran vmpix2_final avg i(vmpix2) from=90u to=100u
let err = 100*abs(vmpix2_early - vmpix2_final)/abs(vmpix2_final)
if err > worst
  let worst = err
end
meas tran vmpix3_early find i(vmpix3) at=11u
meas tran vmpix3_final avg i(vmpix3) from=90u to=100u
let err = 100*abs(vmpix3_early - vmpix3_final)/abs(vmpix3_final)
if err > worst
  let worst = err
end
meas tran vmpix4_early find i(vmpix4) at=11u
meas tran vmpix4_final avg i(vmpix4) from=90u to=100u
let err = 100*abs(vmpix4_early - vmpix4_final)/abs(vmpix4_final)
if err > worst
  let worst = err
end
meas tran vmpix5_early find i(vmpix5) at=11u
meas tran vmpix5_final avg i(vmpix5) from=90u to=100u
let err = 100*abs(vmpix5_early - vmpix5_final)/abs(vmpix5_final)
if err > worst
  let worst = err
end
meas tran vmpix6_early find i(vmpix6) at=11u
meas tran vmpix6_final avg i(vmpix6) from=90u to=100u
let err = 100*abs(vmpix6_early - vmpix6_final)/abs(vmpix6_final)
if err > worst
  let worst = err
end
meas tran vmpix7_early find i(vmpix7) at=11u
meas tran vmpix7_final avg i(vmpix7) from=90u to=100u
let err = 100*abs(vmpix7_early - vmpix7_final)/abs(vmpix7_final)
if err > worst
  let worst = err
end
meas tran vmpix8_early find i(vmpix8) at=11u
meas tran vmpix8_final avg i(vmpix8) from=90u to=100u
let err = 100*abs(vmpix8_early - vmpix8_final)/abs(vmpix8_final)
if err > worst
  let worst = err
end
meas tran vmpix9_early find i(vmpix9) at=11u
meas tran vmpix9_final avg i(vmpix9) from=90u to=100u
let err = 100*abs(vmpix9_early - vmpix9_final)/abs(vmpix9_final)
if err > worst
  let worst = err
end
meas tran vmpix10_early find i(vmpix10) at=11u
meas tran vmpix10_final avg i(vmpix10) from=90u to=100u
let err = 100*abs(vmpix10_early - vmpix10_final)/abs(vmpix10_final)
if err > worst
  let worst = err
end
meas tran vmpix11_early find i(vmpix11) at=11u
meas tran vmpix11_final avg i(vmpix11) from=90u to=100u
let err = 100*abs(vmpix11_early - vmpix11_final)/abs(vmpix11_final)
if err > worst
  let worst = err
end
meas tran vmpix12_early find i(vmpix12) at=11u
meas tran vmpix12_final avg i(vmpix12) from=90u to=100u
let err = 100*abs(vmpix12_early - vmpix12_final)/abs(vmpix12_final)
if err > worst
  let worst = err
end
meas tran vmpix13_early find i(vmpix13) at=11u
meas tran vmpix13_final avg i(vmpix13) from=90u to=100u
let err = 100*abs(vmpix13_early - vmpix13_final)/abs(vmpix13_final)
if err > worst
  let worst = err
end
meas tran vmpix14_early find i(vmpix14) at=11u
meas tran vmpix14_final avg i(vmpix14) from=90u to=100u
let err = 100*abs(vmpix14_early - vmpix14_final)/abs(vmpix14_final)
if err > worst
  let worst = err
end
meas tran vmpix15_early find i(vmpix15) at=11u
meas tran vmpix15_final avg i(vmpix15) from=90u to=100u
let err = 100*abs(vmpix15_early - vmpix15_final)/abs(vmpix15_final)
if err > worst
  let worst = err
end

* Print each current in uA, then the worst error
let ua = vmib0_final*1e6
echo "ib0_ua = $&ua"
let ua = vmib1_final*1e6
echo "ib1_ua = $&ua"
let ua = vmib2_final*1e6
echo "ib2_ua = $&ua"
let ua = vmib3_final*1e6
echo "ib3_ua = $&ua"
let ua = vmib4_final*1e6
echo "ib4_ua = $&ua"
let ua = 0
let ua = ua + vmpix0_final*1e6/16
let ua = ua + vmpix1_final*1e6/16
let ua = ua + vmpix2_final*1e6/16
let ua = ua + vmpix3_final*1e6/16
let ua = ua + vmpix4_final*1e6/16
let ua = ua + vmpix5_final*1e6/16
let ua = ua + vmpix6_final*1e6/16
let ua = ua + vmpix7_final*1e6/16
let ua = ua + vmpix8_final*1e6/16
let ua = ua + vmpix9_final*1e6/16
let ua = ua + vmpix10_final*1e6/16
let ua = ua + vmpix11_final*1e6/16
let ua = ua + vmpix12_final*1e6/16
let ua = ua + vmpix13_final*1e6/16
let ua = ua + vmpix14_final*1e6/16
let ua = ua + vmpix15_final*1e6/16
echo "pixel_bias_mean_ua = $&ua"
let ua = vmpix0_early*1e6
echo "pixel0_at_11us_ua = $&ua"
echo "bias_error_pct = $&worst"

* Show how soon the currents settle: the same error 0.1 us after the ramp
let soon = 0
meas tran vmib0_soon find i(vmib0) at=1.1u
let err = 100*abs(vmib0_soon - vmib0_final)/abs(vmib0_final)
if err > soon
  let soon = err
end
meas tran vmib1_soon find i(vmib1) at=1.1u
let err = 100*abs(vmib1_soon - vmib1_final)/abs(vmib1_final)
if err > soon
  let soon = err
end
meas tran vmib2_soon find i(vmib2) at=1.1u
let err = 100*abs(vmib2_soon - vmib2_final)/abs(vmib2_final)
if err > soon
  let soon = err
end
meas tran vmib3_soon find i(vmib3) at=1.1u
let err = 100*abs(vmib3_soon - vmib3_final)/abs(vmib3_final)
if err > soon
  let soon = err
end
meas tran vmib4_soon find i(vmib4) at=1.1u
let err = 100*abs(vmib4_soon - vmib4_final)/abs(vmib4_final)
if err > soon
  let soon = err
end
meas tran vmpix0_soon find i(vmpix0) at=1.1u
let err = 100*abs(vmpix0_soon - vmpix0_final)/abs(vmpix0_final)
if err > soon
  let soon = err
end
meas tran vmpix1_soon find i(vmpix1) at=1.1u
let err = 100*abs(vmpix1_soon - vmpix1_final)/abs(vmpix1_final)
if err > soon
  let soon = err
end
meas tran vmpix2_soon find i(vmpix2) at=1.1u
let err = 100*abs(vmpix2_soon - vmpix2_final)/abs(vmpix2_final)
if err > soon
  let soon = err
end
meas tran vmpix3_soon find i(vmpix3) at=1.1u
let err = 100*abs(vmpix3_soon - vmpix3_final)/abs(vmpix3_final)
if err > soon
  let soon = err
end
meas tran vmpix4_soon find i(vmpix4) at=1.1u
let err = 100*abs(vmpix4_soon - vmpix4_final)/abs(vmpix4_final)
if err > soon
  let soon = err
end
meas tran vmpix5_soon find i(vmpix5) at=1.1u
let err = 100*abs(vmpix5_soon - vmpix5_final)/abs(vmpix5_final)
if err > soon
  let soon = err
end
meas tran vmpix6_soon find i(vmpix6) at=1.1u
let err = 100*abs(vmpix6_soon - vmpix6_final)/abs(vmpix6_final)
if err > soon
  let soon = err
end
meas tran vmpix7_soon find i(vmpix7) at=1.1u
let err = 100*abs(vmpix7_soon - vmpix7_final)/abs(vmpix7_final)
if err > soon
  let soon = err
end
meas tran vmpix8_soon find i(vmpix8) at=1.1u
let err = 100*abs(vmpix8_soon - vmpix8_final)/abs(vmpix8_final)
if err > soon
  let soon = err
end
meas tran vmpix9_soon find i(vmpix9) at=1.1u
let err = 100*abs(vmpix9_soon - vmpix9_final)/abs(vmpix9_final)
if err > soon
  let soon = err
end
meas tran vmpix10_soon find i(vmpix10) at=1.1u
let err = 100*abs(vmpix10_soon - vmpix10_final)/abs(vmpix10_final)
if err > soon
  let soon = err
end
meas tran vmpix11_soon find i(vmpix11) at=1.1u
let err = 100*abs(vmpix11_soon - vmpix11_final)/abs(vmpix11_final)
if err > soon
  let soon = err
end
meas tran vmpix12_soon find i(vmpix12) at=1.1u
let err = 100*abs(vmpix12_soon - vmpix12_final)/abs(vmpix12_final)
if err > soon
  let soon = err
end
meas tran vmpix13_soon find i(vmpix13) at=1.1u
let err = 100*abs(vmpix13_soon - vmpix13_final)/abs(vmpix13_final)
if err > soon
  let soon = err
end
meas tran vmpix14_soon find i(vmpix14) at=1.1u
let err = 100*abs(vmpix14_soon - vmpix14_final)/abs(vmpix14_final)
if err > soon
  let soon = err
end
meas tran vmpix15_soon find i(vmpix15) at=1.1u
let err = 100*abs(vmpix15_soon - vmpix15_final)/abs(vmpix15_final)
if err > soon
  let soon = err
end
echo "bias_error_100ns_pct = $&soon"
.endc

.end
