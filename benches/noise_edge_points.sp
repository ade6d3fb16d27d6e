* Nerquad divider, buffer and receiver noise at their switching points
.param points=1 pfd_ref_c=20f pfd_fb_c=20f
.csparam points={points}

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 {vdd}

* bias, with the oscillator's and the pump's inputs as the consumers of their currents
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* divider, buffers and the feedback chain as in the top level, less clk_q's TSPC stage that no path reads
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f
xtspc1 vdd 0 clk_i div2 tspc_div2
xtspc2 vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* receiver, its input held with the rest of the state
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* detector's input capacitance as the load of ref and fb
* Its own state would cost four times the operating-point time of the rest, so only its pins are kept.
cpfd_ref ref 0 {pfd_ref_c}
cpfd_fb fb 0 {pfd_fb_c}

* The run's own include holds every saved node at its value at each switching point
* (bforce and vsense for each node), senses the current into each switching node as v(edgeN), 1 V per A,
* and names the sense sources of each point in edge_plusN and edge_minusN.
vpoint point 0 0

* input of the noise analysis, which nothing here uses
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* start every operating point with gmin stepping
* Plain Newton iteration failed at every held point at each corner before gmin stepping found it.
.options noopiter

.control
set appendwrite
let index = 0
while index < points

  * hold the state of this switching point
  alter vpoint dc = $&index

  * admittance of the switching node, driven alone
  let plus = edge_plus$&index
  let minus = edge_minus$&index
  if minus < 0
    alter vsense$&plus ac = 1
  else
    alter vsense$&plus ac = 0.5
    alter vsense$&minus ac = -0.5
  end
  ac lin 1 1g 1g
  let conductance = -real(v(edge$&index))
  let capacitance = -imag(v(edge$&index))/(2*pi*real(frequency))
  wrdata noise_edge_admittance.txt conductance capacitance
  destroy all
  alter vsense$&plus ac = 0
  if minus >= 0
    alter vsense$&minus ac = 0
  end

  * noise of the current into it
  noise v(edge$&index) vdummy dec 5 1k 10g
  setplot noise1
  wrdata noise_edge_points.txt onoise_spectrum
  destroy all
  let index = index + 1
end
quit
.endc

.end
