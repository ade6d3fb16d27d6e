* Nerquad feedback divider chain
.param fclk=1.2e9
.param trst=20.2n

* apply the supply
vdd vdd 0 {vdd}

* drive clk_i through kit inverters into the pin load
vclk source 0 pulse(0 {vdd} 0.1n 50p 50p {0.5/fclk-50p} {1/fclk})
xdrive1 source 0 0 vdd vdd drive sky130_fd_sc_hd__inv_2
xdrive2 drive 0 0 vdd vdd clk_i sky130_fd_sc_hd__inv_8
cpin clk_i 0 100f

* release reset once the TSPC stages run
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

* build the divider chain
xtspc1 vdd 0 clk_i div2 tspc_div2
xtspc2 vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* load fb with the PFD
* Its reference input is held low to save time. The gates on fb switch with fb alone, so its load is the same.
xpfd vdd 0 0 fb 0 up upb dn dnb up_late dn_late pfd

.options method=trap klu
.tran {0.02/fclk} {trst+10*12/fclk} 0 {0.02/fclk}

.control
run
let half = v(vdd)[0]/2

* measure the input period over 80 cycles
meas tran clk_first when v(clk_i)=$&half rise=10 > /dev/null
meas tran clk_last when v(clk_i)=$&half rise=90 > /dev/null
let tclk = (clk_last - clk_first)/80

* count input cycles in each fb period, skipping the first edge after reset
let count = vector(6)
let k = 0
while k < length(count)
  let edge = k + 2
  let next = k + 3
  meas tran fb_start when v(fb)=$&half rise=$&edge > /dev/null
  meas tran fb_end when v(fb)=$&half rise=$&next > /dev/null
  let period = nint((fb_end - fb_start)/tclk)
  let count[k] = period
  echo "fb period $&edge: $&period input cycles"
  let k = k + 1
end

* report the period that strays furthest from the nominal 12
let nominal = 12
let ratio = count[0]
let k = 1
while k < length(count)
  if abs(count[k] - nominal) > abs(ratio - nominal)
    let ratio = count[k]
  end
  let k = k + 1
end
echo "divide_ratio = $&ratio"

* report the feedback edge at the PFD
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran fb_rise trig v(fb) val=$&low rise=3 targ v(fb) val=$&high rise=3 > /dev/null
meas tran fb_fall trig v(fb) val=$&high fall=3 targ v(fb) val=$&low fall=3 > /dev/null
let rise_ps = 1e12*fb_rise
let fall_ps = 1e12*fb_fall
echo "fb_rise_ps = $&rise_ps"
echo "fb_fall_ps = $&fall_ps"
.endc
.end
