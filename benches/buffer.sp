* Nerquad output buffer duty cycle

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
let ci = v(clk_i) - vmid
let cq = v(clk_q) - vmid

* sum high time and period over the measured cycles, clk_i then clk_q
let high_i = 0
let high_q = 0
let span_i = 0
let span_q = 0
* Each meas goes to /dev/null because signoff would take every printed value as a figure.
let k = 1
while k <= cycles
  let next = k + 1
  let rise_i = -1
  let fall_i = -1
  let end_i = -1
  meas tran rise_i when ci=0 rise=$&k td=$&tskip > /dev/null
  meas tran end_i when ci=0 rise=$&next td=$&tskip > /dev/null
  if rise_i < 0 or end_i < 0
    echo "error: clk_i edges missing in cycle $&k"
    quit 1
  end
  meas tran fall_i when ci=0 fall=1 td=$&rise_i > /dev/null
  if fall_i < 0 or fall_i > end_i
    echo "error: clk_i falling edge missing in cycle $&k"
    quit 1
  end
  let high_i = high_i + fall_i - rise_i
  let span_i = span_i + end_i - rise_i

  let rise_q = -1
  let fall_q = -1
  let end_q = -1
  meas tran rise_q when cq=0 rise=$&k td=$&tskip > /dev/null
  meas tran end_q when cq=0 rise=$&next td=$&tskip > /dev/null
  if rise_q < 0 or end_q < 0
    echo "error: clk_q edges missing in cycle $&k"
    quit 1
  end
  meas tran fall_q when cq=0 fall=1 td=$&rise_q > /dev/null
  if fall_q < 0 or fall_q > end_q
    echo "error: clk_q falling edge missing in cycle $&k"
    quit 1
  end
  let high_q = high_q + fall_q - rise_q
  let span_q = span_q + end_q - rise_q
  let k = k + 1
end

* report the pin farther from half
let duty_i = 100*high_i/span_i
let duty_q = 100*high_q/span_q
let duty = duty_i
if abs(duty_q - 50) > abs(duty_i - 50)
  let duty = duty_q
end
echo "duty_pct = $&duty"
.endc

.end
