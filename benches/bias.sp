* Nerquad bias testbench

.param tenable=200n tstop=4u tearlier=1u
.csparam tenable={tenable} tstop={tstop} tearlier={tearlier}
.include $ROOT/benches/bias_loads.sp

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 dc 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})

xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* sink each output in its next stage's input, through an ammeter
* The next stages run from their own supply, so that vsupply carries the bias block alone.
vnext vdd_next 0 {vdd}
vmvco ibias_vco dvco 0
xnextvco vdd_next 0 dvco vco_bias_load
vmdiv ibias_div ddiv 0
xnextdiv vdd_next 0 ddiv cml_div2_bias_load
vmbufi ibias_bufi dbufi 0
xnextbufi vdd_next 0 dbufi out_buffer_bias_load
vmbufq ibias_bufq dbufq 0
xnextbufq vdd_next 0 dbufq out_buffer_bias_load
vmicp icp dicp 0
xnextcp vdd_next 0 dicp charge_pump_bias_load

* park the loop filter on vpark, through an ammeter
* The sequencer holds cal high from en until the band search ends, so the park gates stay on.
vcal cal 0 {vdd}
vmpark vpark dpark 0
xlf vdd_next 0 vpump vctrl dpark cal loop_filter
* the parked pump's output (0.82 to 0.90 pF below 1 MHz at the three corners) and the oscillator's control input
cpump vpump 0 0.9p
cvco vctrl 0 0.5p

* copy R1 to measure its value at this corner
itest 0 rtest 50u
xrtest1 rtest rtmid 0 sky130_fd_pr__res_high_po w=1 l=5
xrtest2 rtmid 0 0 sky130_fd_pr__res_high_po w=1 l=5

.options method=trap klu

.control
* measure leakage with en low
echo "bias: operating point with en low"
op
let off_current_na = -i(vsupply)*1e9
echo "off_current_na = $&off_current_na"

* raise en and let every output settle
echo "bias: transient with en rising at $&tenable s"
tran 1n $&tstop 0 2n
let ivco = i(vmvco)
let idiv = i(vmdiv)
let ibufi = i(vmbufi)
let ibufq = i(vmbufq)
let iref = i(vmicp)
let ipark = i(vmpark)
let isupply = -i(vsupply)

* average the last 400 ns
let window = time ge (tstop - 400n)
let vco_end = mean(ivco*window)/mean(window)
let div_end = mean(idiv*window)/mean(window)
let bufi_end = mean(ibufi*window)/mean(window)
let bufq_end = mean(ibufq*window)/mean(window)
let icp_end = mean(iref*window)/mean(window)
let park_end = mean(v(vpark)*window)/mean(window)
let filter_end = mean(v(vctrl)*window)/mean(window)
let supply_end = mean(isupply*window)/mean(window)
let delivered = vco_end + div_end + bufi_end + bufq_end + icp_end + mean(ipark*window)/mean(window)

* average the same span tearlier before
* The final values hold only if no output has moved between the two windows.
let earlier = (time ge (tstop - tearlier - 400n))*(time lt (tstop - tearlier))
let creep_vco = abs(mean(ivco*earlier)/mean(earlier)/vco_end - 1)
let creep_div = abs(mean(idiv*earlier)/mean(earlier)/div_end - 1)
let creep_bufi = abs(mean(ibufi*earlier)/mean(earlier)/bufi_end - 1)
let creep_bufq = abs(mean(ibufq*earlier)/mean(earlier)/bufq_end - 1)
let creep_icp = abs(mean(iref*earlier)/mean(earlier)/icp_end - 1)
let creep_park = abs(mean(v(vpark)*earlier)/mean(earlier)/park_end - 1)
let creep_filter = abs(mean(v(vctrl)*earlier)/mean(earlier)/filter_end - 1)
let creep = creep_vco
foreach output creep_div creep_bufi creep_bufq creep_icp creep_park creep_filter
  let value = $output
  if value > creep
    let creep = value
  end
end

* pick the extremes of the 20 uA outputs
let ibias_low = vco_end
let ibias_high = vco_end
foreach output div_end bufi_end bufq_end
  let value = $output
  if value < ibias_low
    let ibias_low = value
  end
  if value > ibias_high
    let ibias_high = value
  end
end

* find the last sample outside 1 % of each final value
let late_vco = vecmax((abs(ivco/vco_end - 1) gt 0.01)*time)
let late_div = vecmax((abs(idiv/div_end - 1) gt 0.01)*time)
let late_bufi = vecmax((abs(ibufi/bufi_end - 1) gt 0.01)*time)
let late_bufq = vecmax((abs(ibufq/bufq_end - 1) gt 0.01)*time)
let late_icp = vecmax((abs(iref/icp_end - 1) gt 0.01)*time)
let late_park = vecmax((abs(v(vpark)/park_end - 1) gt 0.01)*time)
let latest = late_vco
foreach output late_div late_bufi late_bufq late_icp late_park
  let value = $output
  if value > latest
    let latest = value
  end
end
let late_filter = vecmax((abs(v(vctrl)/filter_end - 1) gt 0.01)*time)

* scale and print the figures
let r1_ohm = v(rtest)/50u
let ibias_min_ua = ibias_low*1e6
let ibias_max_ua = ibias_high*1e6
let icp_ua = icp_end*1e6
let icp_r1_v = icp_end*r1_ohm[length(r1_ohm)-1]
let vpark_v = park_end
let startup_ns = (latest - tenable)*1e9
let park_ns = (late_filter - tenable)*1e9
let creep_pct = creep*100
let bias_current_ua = (supply_end - delivered)*1e6
echo "ibias_min_ua = $&ibias_min_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "icp_ua = $&icp_ua"
echo "icp_r1_v = $&icp_r1_v"
echo "vpark_v = $&vpark_v"
echo "bias_current_ua = $&bias_current_ua"
echo "creep_pct = $&creep_pct"

* withhold the start-up times unless the final values have settled to a tenth of the 1 % band
if creep_pct < 0.1
  echo "startup_ns = $&startup_ns"
  echo "park_ns = $&park_ns"
else
  echo "bias: outputs moved by $&creep_pct % in the last $&tearlier s, no final value to time the start against"
end
.endc

.end
