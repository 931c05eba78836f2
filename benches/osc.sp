Mimvane oscillator: band coverage, gain and amplitude

* supply and coil
Vreg vreg 0 {vreg}
Xcoil p n vreg 0 coil

Xvco p n vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg 0 vco

* tank loads: tank buffer driving its own wire, injector held off
Xbuf p n ck ckb vreg 0 tank_buffer
Cwire_ck ck 0 30f
Cwire_ckb ckb 0 20f
Xinj 0 0 p n calpulse vreg 0 injector
Cwire_cal calpulse 0 20f
Cwire_p p 0 10f
Cwire_n n 0 10f

* bias block: nbias for the tail, vcm for the varactor divider
Xbias vcm nbias pbias vreg 0 bias
Cwire_nbias nbias 0 20f
Cwire_vcm vcm 0 20f

* vctrl through source resistance and the loop filter
* The source rides on vcm, so that the hold range is centred on the bias block's own vcm.
Vctrl vctrl_source vcm 0
Rctrl vctrl_source vctrl_in 10k
Xfilter vctrl_in vctrl 0 loop_filter
Cwire_vctrl vctrl 0 20f

* Holds VCTRL still at the tank's second harmonic for one run. It stays at 1 aF otherwise, and
* has no effect on the DC operating point.
Cstill vctrl 0 1a

* Holds VCTRL at its source through 1 kohm until 1 ns and lets go by 1.4 ns, before the frequency
* is taken. The swing's start pushes charge onto VCTRL through the varactor wells, and the filter's
* 30 kohm lets it go so slowly that VCTRL still read 18 mV above the hold range's top after 15 ns
* at fast, and 27 mV in the short runs without the clamp. 1 kohm is twelve times the filter
* capacitor's impedance at the 6.4 GHz ripple, which it leaves in place.
Bsettle vctrl vctrl_source I = (v(vctrl) - v(vctrl_source)) * 1m * max(0, min(1, (1.4n - time) / 0.4n))

* static codes, trim at 16
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 {vdd}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* Start-up kick across the tank, 150 ps long. An .ic on the tank nodes would hold the coil at a
* large DC current and ring it far past its swing. The control block scales the kick after every
* run by the ratio of the run's final swing to its first, so that the next run starts within a few
* percent of its own swing and settles in 1.5 ns rather than 6 ns.
Ikick n p pulse(0 8m 20p 20p 20p 150p 1)

* Band and trim bits come from the logic, which runs from the 1.8 V pin.
.csparam logic_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Runs of 4.2 ns in 6 ps steps (about 50 a cycle). meas/osc.py takes six cycles after 1.5 ns.
* The two ends of the hold range differ by some 8 % in swing, so each keeps its own kick.
let kick_low = 8m
let kick_high = 8m

* 16 bands at both ends of the hold range
foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let level = $b0 * logic_level
    alter vband0 dc = $&level
    let level = $b1 * logic_level
    alter vband1 dc = $&level
    let level = $b2 * logic_level
    alter vband2 dc = $&level
    let level = $b3 * logic_level
    alter vband3 dc = $&level
    alter vctrl dc = -0.32
    alter @ikick[pulse] = [ 0 $&kick_low 20p 20p 20p 150p 1 ]
    tran 6p 4.2n 0 6p
    wrdata osc_b{$b3}{$b2}{$b1}{$b0}_v-0.32.dat v(p) v(n) v(vreg) i(vreg) v(vctrl) v(vcm) v(band0) v(band1) v(band2) v(band3) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
    let tank = v(p) - v(n)
    let first = tank * (time ge 0.25n) * (time le 0.65n)
    let last = tank * (time ge 3.8n)
    let kick_low = kick_low * (vecmax(last) - vecmin(last)) / (vecmax(first) - vecmin(first))
    destroy all
    alter vctrl dc = 0.32
    alter @ikick[pulse] = [ 0 $&kick_high 20p 20p 20p 150p 1 ]
    tran 6p 4.2n 0 6p
    wrdata osc_b{$b3}{$b2}{$b1}{$b0}_v0.32.dat v(p) v(n) v(vreg) i(vreg) v(vctrl) v(vcm) v(band0) v(band1) v(band2) v(band3) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
    let tank = v(p) - v(n)
    let first = tank * (time ge 0.25n) * (time le 0.65n)
    let last = tank * (time ge 3.8n)
    let kick_high = kick_high * (vecmax(last) - vecmin(last)) / (vecmax(first) - vecmin(first))
    destroy all
   end
  end
 end
end

* gain around vcm in band 8
let level = logic_level
alter vband3 dc = $&level
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
let kick = (kick_low + kick_high) / 2
foreach offset -0.16 -0.05 0 0.05 0.16
 alter vctrl dc = $offset
 alter @ikick[pulse] = [ 0 $&kick 20p 20p 20p 150p 1 ]
 tran 6p 4.2n 0 6p
 wrdata osc_b1000_v{$offset}.dat v(p) v(n) v(vreg) i(vreg) v(vctrl) v(vcm) v(band0) v(band1) v(band2) v(band3) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
 let tank = v(p) - v(n)
 let first = tank * (time ge 0.25n) * (time le 0.65n)
 let last = tank * (time ge 3.8n)
 let kick = kick * (vecmax(last) - vecmin(last)) / (vecmax(first) - vecmin(first))
 destroy all
end

* band 8 at vcm again, VCTRL held still, for the frequency shift the ripple causes
alter vctrl dc = 0
alter cstill = 100p
alter @ikick[pulse] = [ 0 $&kick 20p 20p 20p 150p 1 ]
tran 6p 4.2n 0 6p
wrdata still_b1000_v0.dat v(p) v(n) v(vreg) i(vreg) v(vctrl) v(vcm) v(band0) v(band1) v(band2) v(band3) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
let tank = v(p) - v(n)
let first = tank * (time ge 0.25n) * (time le 0.65n)
let last = tank * (time ge 3.8n)
let kick = kick * (vecmax(last) - vecmin(last)) / (vecmax(first) - vecmin(first))
destroy all
.endc

.end
