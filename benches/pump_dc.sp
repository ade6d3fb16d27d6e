* Nerquad pump currents
.param first=0.5 step=0.4 count=3
.csparam first={first} step={step} count={count} vdd={vdd}
.include $ROOT/benches/bias_loads.sp

* supply and bias
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* bias outputs into copies of their blocks' inputs
xnextvco vdd 0 ibias_vco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* pump held in one state, output held
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vforce vpump 0 0.9

* hold the source trim where the servo leaves it in idle
* In a static up or dn state the servo sees one current alone on dump and runs to a rail, while in
* operation it moves only over microseconds, so each state is measured with the idle trim.
rtrimhold xcp.vtrim trimheld 1e12
vtrimheld trimheld 0 0.5

.control
* each point: idle, then up alone and dn alone with the idle trim held
let index = 0
while index < $&count
  let point = $&first + $&step*index
  set point = $&point
  alter vforce dc = $point
  alter rtrimhold resistance = 1e12
  alter vup dc = 0
  alter vupb dc = $&vdd
  alter vdn dc = 0
  alter vdnb dc = $&vdd
  op
  let trim = v(xcp.vtrim)
  set trim = $&trim
  alter vtrimheld dc = $trim
  alter rtrimhold resistance = 1
  alter vup dc = $&vdd
  alter vupb dc = 0
  op
  let upcurrent = i(vforce)
  set upcurrent = $&upcurrent
  alter vup dc = 0
  alter vupb dc = $&vdd
  alter vdn dc = $&vdd
  alter vdnb dc = 0
  op
  let dncurrent = -i(vforce)
  echo "pump_point $point $upcurrent $&dncurrent $trim"
  let index = index + 1
end
.endc

.end
