* Nerquad pump output admittance
.param vhold=0.9
.include $ROOT/benches/bias_loads.sp

* supply and bias, with the pump's reference current sensed
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icpout vpark bias
vsenseicp icpout icp 0

* bias outputs into copies of their blocks' inputs
xnextvco vdd 0 ibias_vco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* pump held in one state, output held by a unit AC source
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vforce vpump 0 dc {vhold} ac 1

* hold the source trim where the servo leaves it in idle, as in pump_dc.sp
rtrimhold xcp.vtrim trimheld 1e12
vtrimheld trimheld 0 0.5

.control
* find the idle trim, then hold it
op
let trim = v(xcp.vtrim)
set trim = $&trim
alter vtrimheld dc = $trim
alter rtrimhold resistance = 1

* keep the supply's volts
* After an ac run, $&vdd reads the node's AC vector (0), so every state is set from this copy.
let supply = v(vdd)
set supply = $&supply

* measure each state's operating point, then the current it takes from vpump per volt
* The source and sink currents show a branch whose switches are both off. The branch on dump carries only
* a tenth or so of Icp in a held state, as the dump follower cannot hold dump against Icp, but never none.
op
let output = i(vforce)
let source = @m.xcp.xsource.msky130_fd_pr__pfet_01v8[id] + @m.xcp.xtrim.msky130_fd_pr__pfet_01v8_lvt[id]
let sink = @m.xcp.xsink.msky130_fd_pr__nfet_01v8[id]
let reference = i(vsenseicp)
echo "pump_state idle $&output $&source $&sink $&reference"
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_idle.txt yr yi

* turn up on alone
alter vup dc = $supply
alter vupb dc = 0
op
let output = i(vforce)
let source = @m.xcp.xsource.msky130_fd_pr__pfet_01v8[id] + @m.xcp.xtrim.msky130_fd_pr__pfet_01v8_lvt[id]
let sink = @m.xcp.xsink.msky130_fd_pr__nfet_01v8[id]
let reference = i(vsenseicp)
echo "pump_state up $&output $&source $&sink $&reference"
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_up.txt yr yi

* turn dn on alone
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
let output = i(vforce)
let source = @m.xcp.xsource.msky130_fd_pr__pfet_01v8[id] + @m.xcp.xtrim.msky130_fd_pr__pfet_01v8_lvt[id]
let sink = @m.xcp.xsink.msky130_fd_pr__nfet_01v8[id]
let reference = i(vsenseicp)
echo "pump_state dn $&output $&source $&sink $&reference"
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_dn.txt yr yi
.endc

.end
