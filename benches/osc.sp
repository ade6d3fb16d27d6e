* Nerquad oscillator bench
.param first_code=0 code_step=0 code_repeat=1 first_vctrl=0.9 vctrl_step=0 vctrl_alternate=0
.param point_count=1 settle_time=3n measure_time=6n max_step=7.5p tank_probe=0 vcm=0.9
.param rfilter=300 cfilter=1p cbuffer=20f
.csparam first_code={first_code}
.csparam code_step={code_step}
.csparam code_repeat={code_repeat}
.csparam first_vctrl={first_vctrl}
.csparam vctrl_step={vctrl_step}
.csparam vctrl_alternate={vctrl_alternate}
.csparam point_count={point_count}
.csparam stop_time={settle_time + measure_time}
.csparam max_step={max_step}
.csparam tank_probe={tank_probe}
.csparam supply={vdd}

* supply and enable
vsupply vdd 0 {vdd}
vivco vdd vdd_vco 0
ven en 0 {vdd}

* bias, with the unused outputs sunk as their consumers would
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* divider with the out_buffer inputs on its outputs
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
cip i_p 0 {cbuffer}
cin i_n 0 {cbuffer}
cqp q_p 0 {cbuffer}
cqn q_n 0 {cbuffer}

* oscillator and coil, with the vco supply measured apart
xvco vdd_vco 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil

* band code, set for each point
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* drive vctrl as the loop filter does
* 300 Ohm rather than R3's 3 kOhm, so vctrl recovers from the varactors' start-up charge within the settling time.
* C3 sets the impedance at the varactors' 4.8 GHz ripple either way.
vset vset 0 {first_vctrl}
rfilter vset vctrl {rfilter}
cfilter vctrl 0 {cfilter}

* kick the tank
.ic v(osc_p)={vcm + 0.2} v(osc_n)={vcm - 0.2}
.options method=trap

.control
* save the tank's branches only for the lock probe
set appendwrite
if tank_probe = 0
  save time v(osc_p) v(osc_n) v(vctrl) i(vivco)
else
  save time v(osc_p) v(osc_n) v(vctrl) i(vivco) l.xcoil.l1#branch
  save @c.xvco.cwirep[i] @c.xvco.cwiren[i] @c.xcoil.coxp[i] @c.xcoil.coxn[i]
  save v(xvco.gate_p) v(xvco.gate_n) @c.xvco.xcvp.c1[i] @c.xvco.xcvn.c1[i]
  save v(xvco.xu0.plate_p) v(xvco.xu0.plate_n) @c.xvco.xu0.xcp.c1[i] @c.xvco.xu0.xcn.c1[i]
  save v(xvco.xu1a.plate_p) v(xvco.xu1a.plate_n) @c.xvco.xu1a.xcp.c1[i] @c.xvco.xu1a.xcn.c1[i]
  save v(xvco.xu1b.plate_p) v(xvco.xu1b.plate_n) @c.xvco.xu1b.xcp.c1[i] @c.xvco.xu1b.xcn.c1[i]
  save v(xvco.xu2a.plate_p) v(xvco.xu2a.plate_n) @c.xvco.xu2a.xcp.c1[i] @c.xvco.xu2a.xcn.c1[i]
  save v(xvco.xu2b.plate_p) v(xvco.xu2b.plate_n) @c.xvco.xu2b.xcp.c1[i] @c.xvco.xu2b.xcn.c1[i]
  save v(xvco.xu2c.plate_p) v(xvco.xu2c.plate_n) @c.xvco.xu2c.xcp.c1[i] @c.xvco.xu2c.xcn.c1[i]
  save v(xvco.xu2d.plate_p) v(xvco.xu2d.plate_n) @c.xvco.xu2d.xcp.c1[i] @c.xvco.xu2d.xcn.c1[i]
end

* run each point from its own operating point, so slow bias nodes hold no history
let index = 0
while index < point_count
  let code = first_code + code_step*floor((index + 0.5)/code_repeat)
  alter vband0 dc = supply*(code - 2*floor(code/2))
  alter vband1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vband2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vset dc = first_vctrl + vctrl_step*index + vctrl_alternate*(index - 2*floor(index/2))
  tran $&max_step $&stop_time 0 $&max_step
  let band_code = v(vctrl)*0 + code
  if tank_probe = 0
    wrdata osc_points.txt v(osc_p) v(osc_n) v(vctrl) i(vivco) band_code
  else
    wrdata osc_points.txt v(osc_p) v(osc_n) v(vctrl) i(vivco) band_code l.xcoil.l1#branch @c.xvco.cwirep[i] @c.xvco.cwiren[i] @c.xcoil.coxp[i] @c.xcoil.coxn[i] v(xvco.gate_p) v(xvco.gate_n) @c.xvco.xcvp.c1[i] @c.xvco.xcvn.c1[i] v(xvco.xu0.plate_p) v(xvco.xu0.plate_n) @c.xvco.xu0.xcp.c1[i] @c.xvco.xu0.xcn.c1[i] v(xvco.xu1a.plate_p) v(xvco.xu1a.plate_n) @c.xvco.xu1a.xcp.c1[i] @c.xvco.xu1a.xcn.c1[i] v(xvco.xu1b.plate_p) v(xvco.xu1b.plate_n) @c.xvco.xu1b.xcp.c1[i] @c.xvco.xu1b.xcn.c1[i] v(xvco.xu2a.plate_p) v(xvco.xu2a.plate_n) @c.xvco.xu2a.xcp.c1[i] @c.xvco.xu2a.xcn.c1[i] v(xvco.xu2b.plate_p) v(xvco.xu2b.plate_n) @c.xvco.xu2b.xcp.c1[i] @c.xvco.xu2b.xcn.c1[i] v(xvco.xu2c.plate_p) v(xvco.xu2c.plate_n) @c.xvco.xu2c.xcp.c1[i] @c.xvco.xu2c.xcn.c1[i] v(xvco.xu2d.plate_p) v(xvco.xu2d.plate_n) @c.xvco.xu2d.xcp.c1[i] @c.xvco.xu2d.xcn.c1[i]
  end
  destroy all
  let index = index + 1
end
.endc

.end
