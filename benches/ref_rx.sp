* Nerquad reference receiver
.param stop_low=309n
.param start_low=459n
.param stop_high=554n
.param start_high=704n
.param tend=850n
.csparam half={vdd/2}
.csparam stop_low={stop_low}
.csparam start_low={start_low}
.csparam stop_high={stop_high}
.csparam start_high={start_high}

* apply the supply
vdd vdd 0 {vdd}

* run a 100 MHz crystal oscillator with 0.5 ns edges
vosc osc 0 pulse(0 {vdd} 2n 0.5n 0.5n 4.5n 10n)

* stop the reference low once and high once
* Every stop and start time must fall where osc already sits at the parked level, to avoid a runt edge.
* osc is low from 7.5 to 12 ns and high from 2.5 to 7 ns of each 10 ns period.
vrun run 0 pwl(0 1 {stop_low} 1 {stop_low+10p} 0 {start_low} 0 {start_low+10p} 1
+ {stop_high} 1 {stop_high+10p} 0 {start_high} 0 {start_high+10p} 1)
vpark park 0 pwl(0 0 {start_low+5e-8} 0 {start_low+5.01e-8} {vdd})
bxo xo 0 v = v(run) > 0.5 ? v(osc) : v(park)

* add the source impedance and the pad
rsource xo ref_in 50
cpad ref_in 0 3p

* release reset early
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

xdut vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* load ref with the PFD
* Its feedback input is held low to save time. The gates on ref switch with ref alone, so its load is the same.
xpfd vdd 0 ref 0 0 up upb dn dnb up_late dn_late pfd

* load clk_cfg with the route to the logic and the root of its clock tree
* The flow starts the logic's clock tree in a kit clock buffer, and clkbuf_16 has the largest input of those.
cwire_cfg clk_cfg 0 20f
xroot clk_cfg 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
ctree clk_tree 0 40f

.options method=trap klu
.tran 20p {tend} 0 100p

.control
run

* time out after each stop
meas tran last_low when v(ref_in)=$&half cross=last to=$&stop_low > /dev/null
meas tran fall_low when v(ref_ok)=$&half fall=1 td=$&stop_low > /dev/null
meas tran last_high when v(ref_in)=$&half cross=last to=$&stop_high > /dev/null
meas tran fall_high when v(ref_ok)=$&half fall=1 td=$&stop_high > /dev/null
let fall_ns = 1e9*max(fall_low - last_low, fall_high - last_high)

* recover on the first returning edge
meas tran first_low when v(ref_in)=$&half cross=1 td=$&start_low > /dev/null
meas tran rise_low when v(ref_ok)=$&half rise=1 td=$&start_low > /dev/null
meas tran first_high when v(ref_in)=$&half cross=1 td=$&start_high > /dev/null
meas tran rise_high when v(ref_ok)=$&half rise=1 td=$&start_high > /dev/null
let rise_ns = 1e9*max(rise_low - first_low, rise_high - first_high)

* count ref_ok falls while the reference runs
let ok = v(ref_ok) gt half
let points = length(ok)
let before = ok[0,points-2]
let after = ok[1,points-1]
let moment = time[1,points-1]
let running = (moment lt stop_low) or ((moment gt start_low) and (moment lt stop_high)) or (moment gt start_high)
let falls = (before gt after) and running
let glitches = mean(falls)*length(falls)

echo "ref_ok_fall_ns = $&fall_ns"
echo "ref_ok_rise_ns = $&rise_ns"
echo "ref_ok_glitches = $&glitches"
.endc
.end
