* Behavioural stand-ins for the loop blocks, with the transistor blocks' ports

* Used only while closing the loop on paper numbers; the product never includes this file.
.param standin_f0 = 3.2e9 standin_kvco = 75e6 standin_band_step = 34e6 standin_trim_step = 1.5e6
.param standin_l = 2e-9 standin_q = 10

.subckt coil_standin p n ct vss
L1 p ct {standin_l/2}
L2 ct n {standin_l/2}
R1 p n {standin_q*2*3.14159265*standin_f0*standin_l}
.ends coil_standin

.subckt vco_standin p n vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg vss
Bband band 0 V = u(v(band0)-v(vreg)/2) + 2*u(v(band1)-v(vreg)/2) + 4*u(v(band2)-v(vreg)/2) + 8*u(v(band3)-v(vreg)/2)
Btrim trim 0 V = u(v(trim0)-v(vreg)/2) + 2*u(v(trim1)-v(vreg)/2) + 4*u(v(trim2)-v(vreg)/2) + 8*u(v(trim3)-v(vreg)/2) + 16*u(v(trim4)-v(vreg)/2)
Bfreq freq 0 V = standin_f0 + standin_kvco*(v(vctrl)-v(vcm)) + standin_band_step*(v(band)-8) + standin_trim_step*(v(trim)-16)
Ctank p n 1p
* the tuned part of the tank as a current C dV/dt, with dV/dt sensed through an auxiliary 1 pF
Ediff sense_p 0 p n 1
Vsense sense_p sense_q 0
Csense sense_q 0 1p
Btank p n I = i(Vsense) * (1/(39.4784176*v(freq)*v(freq)*standin_l) - 1p) / 1p
Cp p vss 10f
Cn n vss 10f
Bgm p n I = -2.5m*tanh(v(p,n)/0.3)
.ends vco_standin

.subckt tank_buffer_standin p n ck ckb vreg vss
Bp ckr vss V = v(vreg)*0.5*(1+tanh(v(p,n)/0.01))
Bn ckbr vss V = v(vreg)*0.5*(1-tanh(v(p,n)/0.01))
R1 ckr ck 1k
C1 ck vss 20f
R2 ckbr ckb 1k
C2 ckb vss 20f
.ends tank_buffer_standin

.model standin_adc adc_bridge(in_low=0.7 in_high=0.8 rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high=1.5 t_rise=20p t_fall=20p)
.model standin_fdiv d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=5p fall_delay=5p)
.model standin_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model standin_tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model standin_and d_and(rise_delay=5p fall_delay=5p)
.model standin_inv d_inverter(rise_delay=5p fall_delay=5p)
.model standin_sw sw(vt=0.75 vh=0.05 ron=100 roff=1e12)

.subckt div32_standin ck div vreg vss
Ain [ck] [ckd] standin_adc
Adiv ckd divd standin_fdiv
Aout [divd] [div] standin_dac
.ends div32_standin

.subckt csl_standin ck ckb div refclk selpulse ph clkh vreg vss
Ain [ck div refclk] [ckd divd refd] standin_adc
* window flops on the falling edge, so that the gated half-cycle has no glitch at either end
Ackn ckd ckn standin_inv
Aq1 divd ckn zero zero q1 q1b standin_dff
Aq2 q1 ckn zero zero q2 q2b standin_dff
Awin [q1 q2b] window standin_and
Asel [window ckd] seld standin_and
Areff refd refn standin_inv
Aph one refn zero zero phd phbd standin_tff
Aone one pullup_one
.model pullup_one d_pullup(load=1e-12)
Azero zero pulldown_zero
.model pulldown_zero d_pulldown(load=1e-12)
Aout [seld phd phd] [selpulse ph clkh] standin_dac
.ends csl_standin

.subckt rspd_standin ref selpulse ph out vreg vss
Bta ta vss V = v(selpulse)*v(ph)/v(vreg)
Btb tb vss V = v(selpulse)*(v(vreg)-v(ph))/v(vreg)
Bsa sa vss V = v(vreg)-v(ph)
Sta ref ca ta vss standin_sw
Stb ref cb tb vss standin_sw
Ssa ca out sa vss standin_sw
Ssb cb out ph vss standin_sw
Ca ca vss 0.3p
Cb cb vss 0.3p
.ends rspd_standin

.subckt loop_filter_standin in out vss
C1 in vss 0.3p
R1 in out 30k
C2 out vss 0.3p
.ends loop_filter_standin

.subckt refbuf_standin ref_in ref_s refclk vcm vreg vss
Cc ref_in ref_s 20p
Rb ref_s vcm 100k
Bclk clkr vss V = v(vreg)*0.5*(1+tanh((v(ref_s)-v(vcm))/0.01))
R1 clkr refclk 1k
C1 refclk vss 20f
.ends refbuf_standin

.subckt bias_standin vcm nbias pbias vreg vss
R1 vreg vcm 50k
R2 vcm vss 50k
C1 vcm vss 20p
R3 vreg nbias 100k
R4 pbias vss 100k
.ends bias_standin

* delay = 200 ps + 4 ps per code from an RC ramp whose resistance follows the code
.subckt dtc_standin in out d0 d1 d2 d3 d4 d5 nbias vreg vss
Bcode code 0 V = u(v(d0)-v(vreg)/2) + 2*u(v(d1)-v(vreg)/2) + 4*u(v(d2)-v(vreg)/2) + 8*u(v(d3)-v(vreg)/2) + 16*u(v(d4)-v(vreg)/2) + 32*u(v(d5)-v(vreg)/2)
Bramp 0 x I = (v(in)-v(x)) * 1e-12*log(2) / (200e-12 + 4e-12*v(code))
Cx x 0 1e-12
Bout outr vss V = v(vreg)*0.5*(1+tanh((v(x)-v(vreg)/2)/0.01))
R1 outr out 1k
C1 out vss 20f
.ends dtc_standin

.subckt injector_standin trig en p n calpulse vreg vss
.model standin_delay20 d_buffer(rise_delay=20p fall_delay=20p)
.model standin_delay40 d_buffer(rise_delay=40p fall_delay=40p)
.model standin_delay150 d_buffer(rise_delay=150p fall_delay=150p)
Ain [trig en] [trigd end] standin_adc
Ad1 trigd trig40 standin_delay40
Ainv trig40 trig40b standin_inv
Apulse [trigd trig40b end] pulse standin_and3
.model standin_and3 d_and(rise_delay=5p fall_delay=5p)
Ac1 trigd c1 standin_delay20
Ac2 c1 c2 standin_delay150
Ac2b c2 c2b standin_inv
Acal [c1 c2b] cal standin_and
Aout [pulse cal] [pulsea calpulse] standin_dac
S1 p n pulsea vss standin_sw
.ends injector_standin
