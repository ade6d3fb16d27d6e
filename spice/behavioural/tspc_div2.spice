* Nerquad divide-by-2, behavioural model

.subckt tspc_div2 vdd vss clk out
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
* Latch data passes a gain of 2 about mid-level, which pulls any level left
* between the rails back to a rail.
.func latch(data, enable, state) {enable*(clamp(2*data - 0.5) - state)}

* sense clock level
* The level is linear in the clock, so the output edge keeps its shape.
bclock clock 0 v = clamp(v(clk, vss)/v(vdd, vss))
bhigh high 0 v = clamp(20*v(clock) - 19)
blow low 0 v = clamp(1 - 20*v(clock))

* toggle latches, 10 ps time constant
* The latches move only while the clock is flat and only choose which clock
* edge reaches the output. The operating point forces each latch to zero.
bheld 0 held i = 100m*(time > 0 ? latch(v(next), v(high), v(held)) : -v(held))
cheld held 0 1p
bnext 0 next i = 100m*(time > 0 ? latch(1 - v(held), v(low), v(next)) : -v(next))
cnext next 0 1p

* toggle on rising edges
bout out vss v = v(vdd, vss)*(v(next)*v(clock) + v(held)*(1 - v(clock)))
.ends tspc_div2
