* Slow shaper stage loops, broken at each amplifier's inverting input
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice

* Supplies, bias and references
VDD sl_vdd 0 {vdd}
IBN sl_vdd sl_vbn 10u
XMBN sl_vbn sl_vbn 0 0 sg13_hv_nmos w=2u l=2u
IBP sl_vbp 0 10u
XMBP sl_vbp sl_vbp sl_vdd sl_vdd sg13_hv_pmos w=4u l=2u
VMID sl_vmid 0 {0.364*vdd}
VLS sl_vls 0 {0.2667*vdd}

* Trim at code 3
VT0 sl_t0 0 {vdd}
VT1 sl_t1 0 {vdd}
VT2 sl_t2 0 0
VT0B sl_t0b 0 0
VT1B sl_t1b 0 0
VT2B sl_t2b 0 {vdd}

* Preamplifier source impedance
VPRE sl_pre 0 0
RSRC sl_pre sl_in 500 noisy=0

* S1 loop, copy of the shaper_cr network, loaded by a real S2
XCIN1 sl_in sl_vg1 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=9.4p wsw=6u
XA1 sl_vmid sl_g1 sl_o1 sl_vbn sl_vbp sl_vdd 0 miller_amp cc=0.1p
VPROBE1 sl_g1 sl_vg1 0 ac 1
XCD1 sl_o1 sl_vg1 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=0.94p wsw=2u
XRD1 sl_o1 sl_vg1 0 rppd w=1u l=446.1u
XW1 sl_o1 0 cparasitic c=20f
XL1 sl_o1 sl_l1 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_pole

* S2 loop, copy of the shaper_pole network, loaded by a real S3
VS2IN sl_s2in 0 {0.364*vdd}
XRIN2 sl_s2in sl_vg2 0 rppd w=1u l=48.2u
XA2 sl_vmid sl_g2 sl_o2 sl_vbn sl_vbp sl_vdd 0 miller_amp
VPROBE2 sl_g2 sl_vg2 0 ac 1
XRF2 sl_o2 sl_vg2 0 rppd w=1u l=148.5u
XCF2 sl_o2 sl_vg2 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=2.82p wsw=2u
XW2 sl_o2 0 cparasitic c=20f
XL2 sl_o2 sl_l2 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_mfb
+ r1=16.39k r2=29.70k r3=25.515k c1=7.52p c2=1.88p wsw=4u

* S3 loop, copy of the first shaper_mfb, loaded by a real S4
VS3IN sl_s3in 0 {0.364*vdd}
XR13 sl_s3in sl_x3 0 rppd w=1u l={(16.39k - 70) / 256.9 * 1e-6}
XR23 sl_x3 sl_o3 0 rppd w=1u l={(29.70k - 70) / 256.9 * 1e-6}
XR33 sl_x3 sl_vg3 0 rppd w=1u l={(25.515k - 70) / 256.9 * 1e-6}
XC13 sl_vmid sl_x3 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=7.52p wsw=4u
XC23 sl_o3 sl_vg3 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=1.88p wsw=2u
XA3 sl_vmid sl_g3 sl_o3 sl_vbn sl_vbp sl_vdd 0 miller_amp
VPROBE3 sl_g3 sl_vg3 0 ac 1
XW3 sl_o3 0 cparasitic c=20f
XL3 sl_o3 sl_l3 sl_vls sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_mfb
+ r1=25.60k r2=38.41k r3=36.61k c1=6.11p c2=0.94p wsw=4u

* S4 loop, copy of the second shaper_mfb, loaded by the stretcher input stand-in
VS4IN sl_s4in 0 {0.364*vdd}
XR14 sl_s4in sl_x4 0 rppd w=1u l={(25.60k - 70) / 256.9 * 1e-6}
XR24 sl_x4 sl_o4 0 rppd w=1u l={(38.41k - 70) / 256.9 * 1e-6}
XR34 sl_x4 sl_vg4 0 rppd w=1u l={(36.61k - 70) / 256.9 * 1e-6}
XC14 sl_vls sl_x4 sl_vls sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=6.11p wsw=4u
XC24 sl_o4 sl_vg4 sl_vls sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=0.94p wsw=2u
XA4 sl_vls sl_g4 sl_o4 sl_vbn sl_vbp sl_vdd 0 miller_amp
VPROBE4 sl_g4 sl_vg4 0 ac 1
XLOAD4 sl_o4 0 cparasitic c=100f

.control
ac dec 40 1k 1g

* Loop gain is minus the return over the injected side
let t1 = -v(sl_vg1)/v(sl_g1)
let t2 = -v(sl_vg2)/v(sl_g2)
let t3 = -v(sl_vg3)/v(sl_g3)
let t4 = -v(sl_vg4)/v(sl_g4)

* Phase margin per loop
foreach loop 1 2 3 4
  let unity_found = 0
  meas ac crossover when vdb(t$loop)=0 fall=1
  if crossover > 0
    let unity_found = 1
  end
  let phase = 180 + 180/pi*cph(t$loop)
  meas ac margin find phase at=crossover
  if unity_found = 1
    echo "S$loop loop, amplifier inverting input, code 3"
    echo "phase_margin_deg = $&margin"
  else
    echo "S$loop loop has no unity crossover"
    echo "phase_margin_deg = fail"
  end
end
.endc
.end
