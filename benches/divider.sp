* Nerquad divider quadrature

.param fosc=2.4g

* tank levels
* The oscillator's core is referred to vss, so its levels follow the corner rather than the supply, and the
* supply only names the corner here. Each corner takes the lowest common mode and the smallest swing a side
* that any band gives over the window (scratch sweeps of the osc deck on the schematic of commit 1bd2f4e).
* The low common mode leaves the divider's tail the least headroom, and the small swing turns offsets into
* the most skew. A crossing corner takes the levels of the corner with its supply.
* The sine leaves out the tank's second harmonic, which lifts the common mode by 25 to 45 mV at the clock
* crossings, so the tail has less headroom here than on the tank.
.param tank_vcm={vdd < 1.755 ? 0.74 : (vdd < 1.845 ? 0.72 : 0.69)}
.param tank_amplitude={vdd < 1.755 ? 0.42 : (vdd < 1.845 ? 0.47 : 0.50)}
.param rtank=226 ltank=1.5n
.param ctank={1/(39.4784176*fosc*fosc*ltank)}

* measured span
.param tskip=8n cycles=12
.csparam tout={2/fosc}
.csparam vmid={vdd/2}
.csparam tskip={tskip}
.csparam cycles={cycles}

* supplies and bias currents
vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {tank_vcm}
idiv vdd ibias_div dc 20u
ibufi vdd ibias_bufi dc 20u
ibufq vdd ibias_bufq dc 20u

* tank, one resonator a side at fosc, driven through its parallel loss
vdrive_p drive_p 0 sin({tank_vcm} {tank_amplitude} {fosc} 0 0 0)
vdrive_n drive_n 0 sin({tank_vcm} {-tank_amplitude} {fosc} 0 0 0)
rtank_p drive_p osc_p {rtank}
rtank_n drive_n osc_n {rtank}
ltank_p osc_p cm {ltank}
ltank_n osc_n cm {ltank}
ctank_p osc_p 0 {ctank}
ctank_n osc_n 0 {ctank}

* divider, buffers and pin loads
xdiv vdd vss osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd vss i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd vss q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f
xtspci vdd vss clk_i div_i tspc_div2
xtspcq vdd vss clk_q div_q tspc_div2

* Kick the master latch at the start, as noise would, because the symmetric bench can otherwise sit metastable.
ikick i_p 0 pulse(0 200u 0 10p 10p 100p 1)

.options method=trap klu
.tran 2p {tskip + (cycles + 1.5)*2/fosc} 0 2p

.control
run
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let ci = v(clk_i) - vmid
let cq = v(clk_q) - vmid

* count the pin rises in the measured span
* A divider that has stopped dividing leaves the pins short of edges. The pins are then left unmeasured,
* which fails their row, while the core's error is still printed.
let late = time gt tskip
let points = length(time)
let rises_i = ((ci[0,points-2] lt 0) and (ci[1,points-1] ge 0)) and late[1,points-1]
let rises_q = ((cq[0,points-2] lt 0) and (cq[1,points-1] ge 0)) and late[1,points-1]
let count_i = mean(rises_i)*length(rises_i)
let count_q = mean(rises_q)*length(rises_q)
let pins = (count_i ge cycles) and (count_q ge cycles + 1)

* find the worst quadrature error, core and pins
let worst = 0
let worst_out = 0
* Each meas goes to /dev/null because signoff would take every printed value as a figure.
let k = 1
while k <= cycles
  let ti = -1
  let tq = -1
  meas tran ti when vi=0 rise=$&k td=$&tskip > /dev/null
  if ti < 0
    echo "error: no I edge in cycle $&k"
    quit 1
  end
  meas tran tq when vq=0 rise=1 td=$&ti > /dev/null
  if tq < 0
    echo "error: no Q edge after I edge $&k"
    quit 1
  end
  let skew = abs(tq - ti - tout/4)
  if skew > worst
    let worst = skew
  end

  if pins
    let tci = -1
    let tcq = -1
    meas tran tci when ci=0 rise=$&k td=$&tskip > /dev/null
    if tci < 0
      echo "error: no clk_i edge in cycle $&k"
      quit 1
    end
    meas tran tcq when cq=0 rise=1 td=$&tci > /dev/null
    if tcq < 0
      echo "error: no clk_q edge after clk_i edge $&k"
      quit 1
    end
    let skew = abs(tcq - tci - tout/4)
    if skew > worst_out
      let worst_out = skew
    end
  end
  let k = k + 1
end

* report in ps
let quad = worst*1e12
let quad_out = worst_out*1e12
echo "quad_error_ps = $&quad"
if pins
  echo "quad_error_out_ps = $&quad_out"
else
  echo "the pins give $&count_i clk_i and $&count_q clk_q rises, fewer than the $&cycles cycles measured, so quad_error_out_ps is not measured"
end
.endc

.end
