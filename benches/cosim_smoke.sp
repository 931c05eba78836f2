DTC tracker through d_cosim with Icarus, smoke run

* Build the model card with scripts/cosim.sh first. The include path is
* taken from this file's folder.
.include ../build/cosim/dtc_tracker_cosim.spice

.param vreg=1.5
.param tclk=20n
.csparam tclk={tclk}

Vvreg vreg 0 {vreg}

* clkh at fref/2, first rising edge at 10 ns
Vclkh clkh_a 0 pulse(0 {vreg} 10n 100p 100p {tclk/2-100p} {tclk})

* reset released between edges, enable held high
Vrst rst_a 0 pwl(0 0 45n 0 45.1n {vreg})
Ven en_a 0 {vreg}

* preset code 32
Vp5 p5_a 0 {vreg}
Vp4 p4_a 0 0
Vp3 p3_a 0 0
Vp2 p2_a 0 0
Vp1 p1_a 0 0
Vp0 p0_a 0 0

* sampled control voltages and comparator offset
* 0 to 512 us: injection early by 2 mV, no offset
* 512 to 768 us: early by 2 mV, 5 mV offset, which the chopping must cancel
* 768 to 1280 us: late by 8 mV, 5 mV offset
* The tracker steps once per 4096 decisions (82 us), so each phase spans six steps.
Vpll vct_pll 0 0.75
Vcal vct_cal 0 pwl(0 0.748 768u 0.748 768.001u 0.758)
Vos vos 0 pwl(0 0 512u 0 512.001u 5m)

* swap crossbar, sw low passes vct_pll to inp
Binp inp 0 v = v(sw_a) > {vreg/2} ? v(vct_cal) : v(vct_pll)
Binn inn 0 v = v(sw_a) > {vreg/2} ? v(vct_pll) : v(vct_cal)
Bpre pre 0 v = v(inp) - v(inn) + v(vos)

* StrongARM and SR latch, sign taken on the rising clkh edge and held for a cycle
Asign [pre] [sign] signbridge
.model signbridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Alatch sign clkh null null cmp_d cmpb_d latch
.model latch d_dff clk_delay=150p set_delay=1p reset_delay=1p rise_delay=50p fall_delay=50p ic=0
Acmp [cmp_d] [cmp_a] outbridge

* logic boundary
Ain [clkh_a rst_a en_a cmp_a p5_a p4_a p3_a p2_a p1_a p0_a]
+ [clkh rst_n en cmp p5 p4 p3 p2 p1 p0] inbridge
.model inbridge adc_bridge in_low={vreg/2} in_high={vreg/2} rise_delay=1p fall_delay=1p

* in_bits = {clkh, rst_n, en, cmp, preset[5:0]} and out_bits = {sw, dtc[5:0]}, MSB first
Atracker [clkh rst_n en cmp p5 p4 p3 p2 p1 p0] [sw d5 d4 d3 d2 d1 d0] dtc_tracker_cosim

Aout [sw d5 d4 d3 d2 d1 d0] [sw_a d5_a d4_a d3_a d2_a d1_a d0_a] outbridge
.model outbridge dac_bridge out_low=0 out_high={vreg} out_undef={vreg/2}
+ t_rise=50p t_fall=50p input_load=1f

Bcode code 0 v = (32*v(d5_a) + 16*v(d4_a) + 8*v(d3_a) + 4*v(d2_a) + 2*v(d1_a) + v(d0_a)) / {vreg}

.control
set num_threads=1
save v(code) v(sw_a)
tran 20n 1280u 0 2n

* code in each phase, the first step and the decision count behind it
meas tran code_start find v(code) at=60n
meas tran code_early find v(code) at=512u
meas tran code_offset find v(code) at=768u
meas tran code_late find v(code) at=1280u
meas tran first_step when v(code)=32.5 rise=1
meas tran preset_load when v(code)=16 rise=1

let steps_up = code_early - code_start
let steps_offset = abs(code_offset - code_early)
let steps_down = code_offset - code_late
* The edge at 50 ns is the skipped one after reset, so decisions start at 70 ns.
let first_step_decisions = floor((first_step - 70n) / tclk) + 1
let preset_load_ps = preset_load / 1p

echo "code_start = $&code_start"
echo "code_end = $&code_late"
echo "steps_up = $&steps_up"
echo "steps_offset = $&steps_offset"
echo "steps_down = $&steps_down"
echo "first_step_decisions = $&first_step_decisions"
echo "preset_load_ps = $&preset_load_ps"

* every code change and sw toggle, sampled 10 ns after each rising edge
* The linearized grid is the tran step (20 ns from zero). Sampling starts
* at 60 ns, because d_cosim drives every output low until the preset loads.
let verdict = 0
let verdict = steps_up eq 6 and steps_offset eq 0 and steps_down eq 6 and first_step_decisions eq 4096
linearize v(code) v(sw_a)
let samples = length(v(code))
let moved = abs(v(code)[4,samples-1] - v(code)[3,samples-2]) gt 0.5
let flipped = abs(v(sw_a)[4,samples-1] - v(sw_a)[3,samples-2]) gt 0.75
let steps = mean(moved) * (samples - 4)
let toggles = mean(flipped) * (samples - 4)
echo "sw_toggles = $&toggles"
echo "steps = $&steps"
if tran1.verdict and steps eq 12
  echo "smoke = pass"
else
  echo "smoke = fail"
  quit 1
end
.endc

.end
