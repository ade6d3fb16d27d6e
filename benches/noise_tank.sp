* Nerquad tank noise at the oscillator's bias points
.param band=3 vlock=0.9 fosc=2.4g
.csparam fosc={fosc}
.csparam points=16

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias, with the pump's input as the consumer of icp
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator and coil in the lock band
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* loop filter at the lock point
xlf vdd 0 vpump vctrl vpark 0 loop_filter
rhold vpump vhold 1g noisy=0
vhold vhold 0 {vlock}

* divider and both buffers with their pin loads
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f

* hold the tank at one point of the cycle
* The point's voltages come from the run's own include, tank_p0 to tank_p15 and tank_n0 to tank_n15.
vpoint point 0 0
bforce_p force_p 0 v = pwl(v(point), 0,{tank_p0}, 1,{tank_p1}, 2,{tank_p2}, 3,{tank_p3}, 4,{tank_p4},
+ 5,{tank_p5}, 6,{tank_p6}, 7,{tank_p7}, 8,{tank_p8}, 9,{tank_p9}, 10,{tank_p10}, 11,{tank_p11},
+ 12,{tank_p12}, 13,{tank_p13}, 14,{tank_p14}, 15,{tank_p15})
bforce_n force_n 0 v = pwl(v(point), 0,{tank_n0}, 1,{tank_n1}, 2,{tank_n2}, 3,{tank_n3}, 4,{tank_n4},
+ 5,{tank_n5}, 6,{tank_n6}, 7,{tank_n7}, 8,{tank_n8}, 9,{tank_n9}, 10,{tank_n10}, 11,{tank_n11},
+ 12,{tank_n12}, 13,{tank_n13}, 14,{tank_n14}, 15,{tank_n15})

* sense the noise current that the circuit drives into each tank node, 1 V per A
vsense_p osc_p force_p 0
vsense_n osc_n force_n 0
hcurrent_p current_p 0 vsense_p 1
hcurrent_n current_n 0 vsense_n 1

* input of the noise analysis, which nothing here uses
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* start every operating point with gmin stepping
* Plain Newton iteration failed at every held point at each corner before gmin stepping found it.
.options noopiter

.control
set appendwrite

* noise of each current and of their difference at every point
let index = 0
while index < points
  alter vpoint dc = $&index
  noise v(current_p) vdummy lin 1 $&fosc $&fosc
  wrdata noise_tank.txt onoise_spectrum
  destroy all
  noise v(current_n) vdummy lin 1 $&fosc $&fosc
  wrdata noise_tank.txt onoise_spectrum
  destroy all
  noise v(current_p, current_n) vdummy lin 1 $&fosc $&fosc
  wrdata noise_tank.txt onoise_spectrum
  destroy all
  let index = index + 1
end
quit
.endc

.end
