* Nerquad phase-frequency detector, behavioural model

.subckt pfd vdd vss ref fb pfd_clear up upb dn dnb up_late dn_late
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
.func snap(x) {ease(2*x - 0.5)}
.func latch(data, enable, state) {enable*(data - state) + (1 - enable)*0.2*(snap(state) - state)}
.func window(x, start) {ease((x - start)/0.02)*(1 - ease((x - start - 0.05)/0.02))}

* sense input levels
bref ref_level 0 v = clamp(v(ref, vss)/v(vdd, vss))
bfb fb_level 0 v = clamp(v(fb, vss)/v(vdd, vss))

* time rising edges
* Each timer counts 1 V per ns from its rising edge and stops near 3 V.
bref_high ref_high 0 v = ease(4*v(ref_level) - 1.5)
bfb_high fb_high 0 v = ease(4*v(fb_level) - 1.5)
bref_timer 0 ref_timer i = 1m*v(ref_high)*(1 - ease(v(ref_timer) - 2)) - 20m*(1 - v(ref_high))*v(ref_timer)
cref_timer ref_timer 0 1p
bfb_timer 0 fb_timer i = 1m*v(fb_high)*(1 - ease(v(fb_timer) - 2)) - 20m*(1 - v(fb_high))*v(fb_timer)
cfb_timer fb_timer 0 1p

* open arming windows
* An input edge passes straight to its output while the window is open. The
* state node is set only once the input is fully high, so the rising up and dn
* edges are the input edges themselves. The window closes 100 ps after the
* edge, once the state node has taken over.
bup_arm up_arm 0 v = 1 - ease((v(ref_timer) - 0.1)/0.05)
bdn_arm dn_arm 0 v = 1 - ease((v(fb_timer) - 0.1)/0.05)
bup_pass up_pass 0 v = v(ref_level)*v(up_arm)*(1 - v(clear))
bdn_pass dn_pass 0 v = v(fb_level)*v(dn_arm)*(1 - v(clear))
bup_set up_set 0 v = clamp(20*v(ref_level) - 19)*v(up_arm)
bdn_set dn_set 0 v = clamp(20*v(fb_level) - 19)*v(dn_arm)

* hold up and dn states
* Each state node has a 10 ps time constant and is forced to zero in the
* operating point.
bup_state 0 up_state i = 100m*(time > 0 ? v(up_set)*(1 - v(clear))*(1 - v(up_state)) - 3*max(v(reset), v(clear))*v(up_state)
+ + (1 - v(up_set))*(1 - v(reset))*0.2*(snap(v(up_state)) - v(up_state)) : -v(up_state))
cup_state up_state 0 1p
bdn_state 0 dn_state i = 100m*(time > 0 ? v(dn_set)*(1 - v(clear))*(1 - v(dn_state)) - 3*max(v(reset), v(clear))*v(dn_state)
+ + (1 - v(dn_set))*(1 - v(reset))*0.2*(snap(v(dn_state)) - v(dn_state)) : -v(dn_state))
cdn_state dn_state 0 1p

* clear both states while pfd_clear is high
bclear clear 0 v = clamp(v(pfd_clear, vss)/v(vdd, vss))

* reset both states
* The reset latches when the timer passes 0.46 ns, which gives a both-on time
* of 0.5 ns, and clears only when both states are nearly empty, so that neither
* state can snap back high.
bboth both 0 v = ease(4*v(up_state)*v(dn_state) - 1.5)
breset_timer 0 reset_timer i = 1m*v(both) - 20m*(1 - v(both))*v(reset_timer)
creset_timer reset_timer 0 1p
breset 0 reset i = 100m*(time > 0 ? ease((v(reset_timer) - 0.46)/0.02)*(1 - v(reset))
+ - (1 - ease(20*v(up_state)*v(dn_state)))*v(reset)
+ + 0.2*(snap(v(reset)) - v(reset)) : -v(reset))
creset reset 0 1p

* sample 1.5 ns late
bup_late 0 up_late_state i = 100m*(time > 0 ? latch(v(up_state), window(v(ref_timer), 1.5), v(up_late_state)) : -v(up_late_state))
cup_late up_late_state 0 1p
bdn_late 0 dn_late_state i = 100m*(time > 0 ? latch(v(dn_state), window(v(fb_timer), 1.5), v(dn_late_state)) : -v(dn_late_state))
cdn_late dn_late_state 0 1p

* drive outputs
bup up vss v = v(vdd, vss)*(1 - (1 - v(up_pass))*(1 - v(up_state)))
bupb upb vss v = v(vdd, vss)*(1 - v(up_pass))*(1 - v(up_state))
bdn dn vss v = v(vdd, vss)*(1 - (1 - v(dn_pass))*(1 - v(dn_state)))
bdnb dnb vss v = v(vdd, vss)*(1 - v(dn_pass))*(1 - v(dn_state))
bup_late_out up_late vss v = v(vdd, vss)*v(up_late_state)
bdn_late_out dn_late vss v = v(vdd, vss)*v(dn_late_state)
.ends pfd
