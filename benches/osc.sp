* Nerquad oscillator bench
.param band0=0 band1=0 band2=0 supply_scale=1
.param vctrl_start=0.9 vctrl_top=0.9 vctrl_end=0.9 hold_time=10n ramp_time=20n top_time=2n drive=50
.param cal_until=0 hold=1g kick=0.01 vcm=0.75 stop_time=20n max_step=8.33p probe=0
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam probe={probe}
.include $ROOT/benches/bias_loads.sp

* supply and enable
vsupply vdd 0 {vdd*supply_scale}
vivco vdd vdd_vco 0
ven en 0 {vdd*supply_scale}

* bias, with icp into a copy of the pump's input
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextcp vdd 0 icp charge_pump_bias_load

* divider with both output buffers, loaded as in the top level
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpini clk_i 0 100f
cpinq clk_q 0 100f
xtspci vdd 0 clk_i div_i tspc_div2
xtspcq vdd 0 clk_q div_q tspc_div2

* oscillator and coil, with the vco supply measured apart
xvco vdd_vco 0 osc_p osc_n vctrl band0 band1 band2 en cal ibias_vco vco
xcoil osc_p osc_n 0 coil

* band code
vband0 band0 0 {band0*vdd*supply_scale}
vband1 band1 0 {band1*vdd*supply_scale}
vband2 band2 0 {band2*vdd*supply_scale}

* loop filter on vctrl, parked at vpark while cal is high
vcal cal 0 pwl(0 {cal_until > 0 ? vdd*supply_scale : 0} {max(cal_until, 1p)} {cal_until > 0 ? vdd*supply_scale : 0} {max(cal_until, 1p) + 100p} 0)
xfilter vdd 0 vpump vctrl vpark cal loop_filter

* drive vctrl through a hold, a ramp to the top, a second hold and a ramp back
* A small drive resistance holds vctrl at the ramp; 1 TOhm leaves it on the filter, which then
* starts from the first value in the operating point.
vset vset 0 pwl(0 {vctrl_start} {hold_time} {vctrl_start} {hold_time + ramp_time} {vctrl_top}
+ {hold_time + ramp_time + top_time} {vctrl_top} {hold_time + 2*ramp_time + top_time} {vctrl_end})
rdrive vset vctrl {drive}

* hold vpump, as the pump's side of the filter, when hold is small
vhold vhold 0 {vctrl_start}
rhold vhold vpump {hold}

* kick the tank gently, as the loop run does
.ic v(osc_p)={vcm + kick} v(osc_n)={vcm - kick}
.options method=trap klu

.control
* save the core always, the bank for the oxide check and the tank's branches for its parts
save time v(osc_p) v(osc_n) v(vctrl) v(vdd) v(cal) i(vivco) v(xvco.tail) v(xvco.tail_diode) v(xvco.gate_p) v(xvco.gate_n)
save @m.xvco.xtail.msky130_fd_pr__pfet_01v8[vdsat]
if probe > 0
  save v(xvco.xu0.plate_p) v(xvco.xu0.plate_n) v(xvco.xu1a.plate_p) v(xvco.xu1a.plate_n) v(xvco.xu1b.plate_p)
  save v(xvco.xu1b.plate_n) v(xvco.xu2a.plate_p) v(xvco.xu2a.plate_n) v(xvco.xu2b.plate_p) v(xvco.xu2b.plate_n)
  save v(xvco.xu2c.plate_p) v(xvco.xu2c.plate_n) v(xvco.xu2d.plate_p) v(xvco.xu2d.plate_n)
  save v(xvco.switch0) v(xvco.switch1) v(xvco.switch2)
end
if probe > 1
  save l.xcoil.l1#branch @c.xvco.cwirep[i] @c.xvco.cwiren[i] @c.xcoil.coxp[i] @c.xcoil.coxn[i]
  save @c.xvco.xcvp.c1[i] @c.xvco.xcvn.c1[i] @c.xvco.xfixmimp.c1[i] @c.xvco.xfixmimn.c1[i]
  save @c.xvco.xu0.xcp.c1[i] @c.xvco.xu0.xcn.c1[i] @c.xvco.xu1a.xcp.c1[i] @c.xvco.xu1a.xcn.c1[i]
  save @c.xvco.xu1b.xcp.c1[i] @c.xvco.xu1b.xcn.c1[i] @c.xvco.xu2a.xcp.c1[i] @c.xvco.xu2a.xcn.c1[i]
  save @c.xvco.xu2b.xcp.c1[i] @c.xvco.xu2b.xcn.c1[i] @c.xvco.xu2c.xcp.c1[i] @c.xvco.xu2c.xcn.c1[i]
  save @c.xvco.xu2d.xcp.c1[i] @c.xvco.xu2d.xcn.c1[i]
end
tran $&max_step $&stop_time 0 $&max_step
wrdata osc_run.txt all
.endc

.end
