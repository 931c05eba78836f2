* Mimvane top level and its block groups
* vreg is a port until the regulator is built, and the codes, enables and the comparator's decision
* are ports until the logic is placed beside the loop. Benches that need only part of the loop
* instantiate one of the groups below, so that they simulate the same wiring as the whole IP.

.subckt mimvane ref_in clk_out band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 cmptrim0 cmptrim1 cmptrim2 cmptrim3 inj_en sw tie cmp clkh vreg vss
xbias vcm nbias pbias vreg vss bias
xsampling ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg vss mimvane_sampling
xclock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb half div clk_out vcm nbias vreg vreg vss
+ mimvane_clock
xcsl half div refclk selpulse ph clkh vreg vss csl
xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg vss dtc
xinj refd inj_en tp tn calpulse vreg vss injector
* The calibration compares the sampled nodes ahead of the filter resistors, because vctrl carries the tank's
* common-mode ripple at twice its frequency through the varactor wells, which the buffers would rectify.
xcalibration share_pll share_cal sw tie cmptrim0 cmptrim1 cmptrim2 cmptrim3 clkh cmp nbias vreg vss mimvane_calibration

* wires between groups, estimates doubled until the blocks are drawn
Cwrefclk refclk vss 20f
Cwrefd refd vss 20f
Cwselpulse selpulse vss 20f
Cwcalpulse calpulse vss 20f
Cwph ph vss 20f
Cwclkh clkh vss 20f
Cwnbias nbias vss 20f
Cwvcm vcm vss 20f
.ends mimvane

* reference buffer, both samplers and their filters
.subckt mimvane_sampling ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg vss
xrefbuf ref_in ref_s refclk vcm vreg vss refbuf
xrspd ref_s selpulse ph share_pll vreg vss rspd
xfilter share_pll vctrl vss loop_filter
xrspdcal ref_s calpulse ph share_cal vreg vss rspd
xfiltercal share_cal vct_cal vss loop_filter
Cwref_s ref_s vss 40f
Cwshare_pll share_pll vss 10f
Cwshare_cal share_cal vss 10f
Cwvctrl vctrl vss 20f
Cwvct_cal vct_cal vss 10f
.ends mimvane_sampling

* oscillator, tank buffer, divider and output buffer
* The output buffer has its own supply pin, vreg_out, so that a bench can feed and meter it apart
* from the rest of the group. The top level ties it to vreg.
.subckt mimvane_clock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb half div clk_out
+ vcm nbias vreg vreg_out vss
xcoil tp tn vreg vss coil
xvco tp tn vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg vss vco
xtank tp tn ck ckb vreg vss tank_buffer
xdiv ck ckb half div vreg vss div32
xout ck clk_out vreg_out vss outbuf
Cwck ck vss 30f
Cwckb ckb vss 20f
Cwhalf half vss 10f
Cwdiv div vss 10f
.ends mimvane_clock

* swap, offset buffers and comparator
.subckt mimvane_calibration vct_pll vct_cal sw tie cmptrim0 cmptrim1 cmptrim2 cmptrim3 clkh cmp nbias vreg vss
xswap vct_pll vct_cal sw tie swap_p swap_n vreg vss swap
xotap swap_p ota_p nbias vreg vss ota
xotan swap_n ota_n nbias vreg vss ota
xcmp ota_p ota_n clkh cmptrim0 cmptrim1 cmptrim2 cmptrim3 cmp vreg vss comparator
Cwswap_p swap_p vss 10f
Cwswap_n swap_n vss 10f
Cwota_p ota_p vss 10f
Cwota_n ota_n vss 10f
Cwcmp cmp vss 10f
.ends mimvane_calibration
