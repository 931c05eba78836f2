Mimvane sampler pair: held difference against the calibration pulse's delay
* Development deck: calpulse falls d after selpulse, d from -100 to +100 ps over cycles 4 to 20

.include ../circuits/mimvane.spice

.param amp=0.4 f=100e6 period=10n first=20.2n

Vreg vreg 0 {vreg}
Xbias vcm nbias pbias vreg 0 bias
Cwnbias nbias 0 20f
Cwvcm vcm 0 20f

* sine from 50 ohm, rising crossing at the pad 300 ps after each selpulse source edge
Vsine sine 0 sin(0 {amp} {f} {first+0.3n-50/f} 0 0)
Rsine sine ref_in 50

* the sampling group as wired in the IP
Xs ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg 0 mimvane_sampling
Cwrefclk refclk 0 25f

* pulse drivers: the selection gate's NAND, enabled, and output stage behind a tank buffer stage
.subckt pulse_driver source pulse vreg vss
XPC ck source vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNC ck source vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPG1 gate ck vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPG2 gate vreg vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPG3 gate vreg vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG1 gate ck g1 vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNG2 g1 vreg g2 vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNG3 g2 vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPS pulse gate vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNS pulse gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwck ck vss 3f
Cwg1 g1 vss 0.5f
Cwg2 g2 vss 0.5f
Cwgate gate vss 1.5f
.ends pulse_driver

* selpulse, 156 ps wide, its source edge at first + k*period
Vsel seln 0 pulse({vreg} 0 {first-156p} 40p 40p 116p {period})
XDsel seln selpulse vreg 0 pulse_driver
Cwselpulse selpulse 0 20f

* calpulse: one source pulse per cycle, stacked, each with its own delay d
Vc00 caln c01 pulse(0 {-vreg} {first+0*period-156p} 40p 40p 116p 1)
Vc01 c01 c02 pulse(0 {-vreg} {first+1*period-156p} 40p 40p 116p 1)
Vc02 c02 c03 pulse(0 {-vreg} {first+2*period-156p} 40p 40p 116p 1)
Vc03 c03 c04 pulse(0 {-vreg} {first+3*period-156p} 40p 40p 116p 1)
Vc04 c04 c05 pulse(0 {-vreg} {first+4*period-156p-100p} 40p 40p 116p 1)
Vc05 c05 c06 pulse(0 {-vreg} {first+5*period-156p-80p} 40p 40p 116p 1)
Vc06 c06 c07 pulse(0 {-vreg} {first+6*period-156p-60p} 40p 40p 116p 1)
Vc07 c07 c08 pulse(0 {-vreg} {first+7*period-156p-40p} 40p 40p 116p 1)
Vc08 c08 c09 pulse(0 {-vreg} {first+8*period-156p-30p} 40p 40p 116p 1)
Vc09 c09 c10 pulse(0 {-vreg} {first+9*period-156p-20p} 40p 40p 116p 1)
Vc10 c10 c11 pulse(0 {-vreg} {first+10*period-156p-10p} 40p 40p 116p 1)
Vc11 c11 c12 pulse(0 {-vreg} {first+11*period-156p-5p} 40p 40p 116p 1)
Vc12 c12 c13 pulse(0 {-vreg} {first+12*period-156p} 40p 40p 116p 1)
Vc13 c13 c14 pulse(0 {-vreg} {first+13*period-156p+5p} 40p 40p 116p 1)
Vc14 c14 c15 pulse(0 {-vreg} {first+14*period-156p+10p} 40p 40p 116p 1)
Vc15 c15 c16 pulse(0 {-vreg} {first+15*period-156p+20p} 40p 40p 116p 1)
Vc16 c16 c17 pulse(0 {-vreg} {first+16*period-156p+30p} 40p 40p 116p 1)
Vc17 c17 c18 pulse(0 {-vreg} {first+17*period-156p+40p} 40p 40p 116p 1)
Vc18 c18 c19 pulse(0 {-vreg} {first+18*period-156p+60p} 40p 40p 116p 1)
Vc19 c19 c20 pulse(0 {-vreg} {first+19*period-156p+80p} 40p 40p 116p 1)
Vc20 c20 cbase pulse(0 {-vreg} {first+20*period-156p+100p} 40p 40p 116p 1)
Vcbase cbase 0 {vreg}
XDcal caln calpulse vreg 0 pulse_driver
Cwcalpulse calpulse 0 20f

* ping-pong phase, side A samples in even cycles
Vph phn 0 pulse({vreg} 0 {first-5n} 40p 40p {period-40p} {2*period})
XPH ph phn vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH ph phn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwph ph 0 20f

.ic v(share_pll)={vreg/2} v(vctrl)={vreg/2} v(share_cal)={vreg/2} v(vct_cal)={vreg/2}

.control
set num_threads=1
tran 1p 222n 0 2p

* per cycle: both edges at the ports, held levels 1.5 ns later, and ref_s's slope over the
* nanosecond before selpulse falls, clear of the switches' kicks
* A failed meas keeps its old value, so every figure starts at -1 and only complete cycles count.
let half = v(vreg)[0]/2
let previous = 0
let smallest_step = 1
let largest_error = 0
let measured = 0
let k = 4
while k <= 20
  let start = 20.2e-9 + k*10e-9 - 2e-9
  let stop = start + 3e-9
  let tsel = -1
  let tcal = -1
  let vpll = -1
  let vcal = -1
  meas tran tsel when v(selpulse)=$&half fall=1 from=$&start to=$&stop
  meas tran tcal when v(calpulse)=$&half fall=1 from=$&start to=$&stop
  let thold = tsel + 1.5e-9
  let tslope = tsel - 1e-9
  let tslope2 = tsel - 0.1e-9
  if k % 2 = 0
    meas tran vpll find v(xs.xrspd.capa) at=$&thold
    meas tran vcal find v(xs.xrspdcal.capa) at=$&thold
  else
    meas tran vpll find v(xs.xrspd.capb) at=$&thold
    meas tran vcal find v(xs.xrspdcal.capb) at=$&thold
  end
  meas tran rs1 find v(ref_s) at=$&tslope
  meas tran rs2 find v(ref_s) at=$&tslope2
  let delay_ps = (tcal - tsel)*1e12
  let difference_mv = (vcal - vpll)*1e3
  let slope_mv_per_ps = (rs2 - rs1)*1e3/900
  let expected_mv = slope_mv_per_ps*delay_ps
  let held_mv = vpll*1e3
  echo "cycle $&k d_ps $&delay_ps difference_mv $&difference_mv slope_alone_mv $&expected_mv held_pll_mv $&held_mv"
  if k > 4
    let step = difference_mv - previous
    if step < smallest_step
      let smallest_step = step
    end
  end
  let error = abs(difference_mv - expected_mv)
  if error > largest_error
    let largest_error = error
  end
  let previous = difference_mv
  if tsel > 0 & tcal > 0 & vpll > 0 & vcal > 0
    let measured = measured + 1
  end
  let k = k + 1
end

meas tran rs_mean avg v(ref_s) from=60n to=220n
meas tran vcm_v avg v(vcm) from=60n to=220n
let ref_s_offset = (rs_mean - vcm_v)*1e3

echo "points = $&measured"
echo "smallest_step_mv = $&smallest_step"
echo "largest_error_mv = $&largest_error"
echo "ref_s_offset_mv = $&ref_s_offset"
.endc
.end
