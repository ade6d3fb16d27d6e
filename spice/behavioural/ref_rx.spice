* Nerquad reference receiver, behavioural model

.subckt ref_rx vdd vss ref_in rst_n ref clk_cfg ref_ok
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
* Latch data passes a gain of 2 about mid-level, which pulls any level left
* between the rails back to a rail.
.func latch(data, enable, state) {enable*(clamp(2*data - 0.5) - state)}

* clean up reference
* ref reaches a rail 0.45 V either side of vdd/2.
blevel level 0 v = ease(0.5 + (v(ref_in, vss) - v(vdd, vss)/2)/0.9)
bref ref vss v = v(vdd, vss)*v(level)
bhigh high 0 v = clamp(20*v(level) - 19)
blow low 0 v = clamp(1 - 20*v(level))
brun run 0 v = ease(5*v(rst_n, vss)/v(vdd, vss) - 2)

* divide by 2
* The latches move only while ref is flat and only choose which ref edge
* reaches clk_cfg. Reset, and the operating point, force both onto zero.
bheld 0 held i = 100m*(time > 0 ? latch(v(run)*v(next), max(v(high), 1 - v(run)), v(held)) : -v(held))
cheld held 0 1p
bnext 0 next i = 100m*(time > 0 ? latch(v(run)*(1 - v(held)), max(v(low), 1 - v(run)), v(next)) : -v(next))
cnext next 0 1p
bcfg clk_cfg vss v = v(vdd, vss)*(v(next)*v(level) + v(held)*(1 - v(level)))

* time rising edge
* The timer counts 1 V per ns from each rising edge and stops near 3 V.
btimer 0 timer i = 1m*v(high)*(1 - ease(v(timer) - 2)) - 20m*(1 - v(high))*v(timer)
ctimer timer 0 1p

* detect missing reference
* Each rising edge empties the age node during its first nanosecond. Otherwise
* the node charges towards 1 V with a 100 ns time constant, and ref_ok falls
* about 50 ns after the last edge.
bage 0 age i = 10u - 10m*v(high)*(1 - ease(v(timer) - 1))*v(age)
cage age 0 1p
rage age 0 100k
bok ref_ok vss v = v(vdd, vss)*ease((0.45 - v(age))/0.1)
.ends ref_rx
