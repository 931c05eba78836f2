Mimvane forwarded clock: oscillator, tank buffer and output buffer into 200 fF

.include ../circuits/mimvane.spice

Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}

* output buffer's own supply, metered apart from the group
Vreg_out vreg_out 0 {vreg}

* clock group as wired in the IP
Xclock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb half div clk_out vcm nbias vreg vreg_out 0
+ mimvane_clock
Cload clk_out 0 200f

* loads of half and div: the clock selection, with refclk held low
Xcsl half div refclk selpulse ph clkh vreg 0 csl
Vrefclk refclk_source 0 0
Rrefclk refclk_source refclk 1k
Cwrefclk refclk 0 20f
Cwselpulse selpulse 0 20f
Cwph ph 0 20f
Cwclkh clkh 0 20f

* the injector's switch on the tank, held off
Xinj 0 0 tp tn calpulse vreg 0 injector
Cwcalpulse calpulse 0 20f

* bias block
Xbias vcm nbias pbias vreg 0 bias
Cwnbias nbias 0 20f
Cwvcm vcm 0 20f

* vctrl at vcm through the loop filter
Vctrl vctrl_source vcm 0
Rctrl vctrl_source vctrl_in 10k
Xfilter vctrl_in vctrl 0 loop_filter
Cwvctrl vctrl 0 20f

* band and trim from the logic on the 1.8 V pin, trim at 16
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source vdd 0
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* start-up kick across the tank
Ikick tn tp pulse(0 2m 20p 20p 20p 150p 1)

.csparam logic_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let target = 3.2e9

save v(clk_out) v(ck) v(tp) v(tn) v(vreg) v(band0) v(band1) v(band2) v(band3) i(vreg_out)

* band search
* Bisection for the lowest band at or above the target, with -1 and 16 standing for the ends
* of the coverage. The nearer of the two bands that bracket the target is kept. Values that
* must outlive a run are passed through shell variables, because destroy drops the vectors
* made while the run's plot was current.
let low = -1
let high = 16
let f_low = 0
let f_high = 0
let tries = 0
while high - low > 1
 let tries = tries + 1
 if tries > 5
  echo "Error: band search did not converge"
  quit 1
 end
 let band = floor((low + high) / 2)
 let bit = band % 2
 let level = bit * logic_level
 alter vband0 dc = $&level
 let bit = floor(band / 2) % 2
 let level = bit * logic_level
 alter vband1 dc = $&level
 let bit = floor(band / 4) % 2
 let level = bit * logic_level
 alter vband2 dc = $&level
 let bit = floor(band / 8) % 2
 let level = bit * logic_level
 alter vband3 dc = $&level
 tran 5p 6.5n 0 5p
 meas tran t_first when v(tp)=v(tn) rise=1 td=4n
 meas tran t_last when v(tp)=v(tn) rise=7 td=4n
 let f_search = 6 / (t_last - t_first)
 echo "band_search: band $&band at $&f_search Hz"
 set f_search = "$&f_search"
 destroy all
 let f_search = $f_search
 if f_search >= target
  let high = band
  let f_high = f_search
 else
  let low = band
  let f_low = f_search
 end
end

let band = high
if high > 15
 let band = low
else
 if low >= 0
  if target - f_low < f_high - target
   let band = low
  end
 end
end

* forwarded clock at the chosen band
let bit = band % 2
let level = bit * logic_level
alter vband0 dc = $&level
let bit = floor(band / 2) % 2
let level = bit * logic_level
alter vband1 dc = $&level
let bit = floor(band / 4) % 2
let level = bit * logic_level
alter vband2 dc = $&level
let bit = floor(band / 8) % 2
let level = bit * logic_level
alter vband3 dc = $&level
* 20 ns, because the self-biased nodes of the tank buffer take about 12 ns
* to settle at slow. meas/output.py reads the last 8 ns.
tran 1p 20n 0 2p
let i_outbuf = -i(vreg_out)
wrdata output.dat v(clk_out) v(ck) v(tp) v(tn) v(vreg) i_outbuf v(band0) v(band1) v(band2) v(band3)
.endc

.end
