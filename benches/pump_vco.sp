* Nerquad pump testbench, oscillator on the control input

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
xlf vdd vss vpump vctrl vpark cal loop_filter
xvco vdd vss osc_p osc_n vctrl band0 band1 band2 en vss ibias vco
xcoil osc_p osc_n vss coil
.ends pump_bench_load

* divider on the load's tank, with both output buffers loaded as in the top level
* These take the bias's divider and buffer outputs, so the pump deck runs with copies=0 and leaves its
* copies of their inputs out.
xdiv vdd 0 xload.osc_p xload.osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpini clk_i 0 100f
cpinq clk_q 0 100f
xtspci vdd 0 clk_i div_i tspc_div2
xtspcq vdd 0 clk_q div_q tspc_div2

* filter preset to the control point, oscillator started
.ic v(vpump)={vstart} v(xload.xlf.c1top)={vstart} v(xload.vctrl)={vstart}
.ic v(xload.osc_p)={vdd/2+0.2} v(xload.osc_n)={vdd/2-0.2}
