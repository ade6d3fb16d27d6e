* Nerquad PLL top level

.subckt nerquad_pll vdd vss ref_in rst_n en cal pfd_clear band0 band1 band2 clk_i clk_q clk_cfg ref_ok up_late dn_late

* reference and phase detector
xrx vdd vss ref_in rst_n ref clk_cfg ref_ok ref_rx
xpfd vdd vss ref fb pfd_clear up upb dn dnb up_late dn_late pfd

* pump and filter
xcp vdd vss up upb dn dnb cal icp vpump charge_pump
xlf vdd vss vpump vctrl vpark cal loop_filter

* oscillator and coil
xvco vdd vss osc_p osc_n vctrl band0 band1 band2 en cal ibias_vco vco
xcoil osc_p osc_n vss coil

* quadrature divider and output buffers
xdiv vdd vss osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd vss i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd vss q_p q_n clk_q ibias_bufq out_buffer

* feedback divider, with a dummy first stage that loads clk_q as clk_i is loaded
xtspc1 vdd vss clk_i div2 tspc_div2
xtspc2 vdd vss div2 div4 tspc_div2
xdiv3 vdd vss div4 rst_n fb div3
xtspcq vdd vss clk_q div2q tspc_div2

* bias
xbias vdd vss en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

.ends nerquad_pll
