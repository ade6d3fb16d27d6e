* Nerquad divide-by-3, behavioural model

.subckt div3 vdd vss clk rst_n fb
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
* Latch data passes a gain of 2 about mid-level, which pulls any level left
* between the rails back to a rail.
.func latch(data, enable, state) {enable*(clamp(2*data - 0.5) - state)}

* sense clock and reset
bclock clock 0 v = clamp(v(clk, vss)/v(vdd, vss))
bhigh high 0 v = clamp(20*v(clock) - 19)
blow low 0 v = clamp(1 - 20*v(clock))
brun run 0 v = ease(5*v(rst_n, vss)/v(vdd, vss) - 2)

* count modulo 3
* The count (count1 count0) goes 00, 01, 10 and resets to 01. Each bit is a
* master latch open while the clock is low and a slave latch open while it is
* high. Reset, and the operating point, force every latch onto its reset
* value. fb is high in state 00, first reached on the second rising edge after
* reset.
bfirst first 0 v = (1 - v(count0))*(1 - v(count1))
bmaster0 0 master0 i = 100m*(time > 0 ? latch(v(run)*v(first) + 1 - v(run), max(v(low), 1 - v(run)), v(master0)) : 1 - v(master0))
cmaster0 master0 0 1p
bcount0 0 count0 i = 100m*(time > 0 ? latch(v(run)*v(master0) + 1 - v(run), max(v(high), 1 - v(run)), v(count0)) : 1 - v(count0))
ccount0 count0 0 1p
bmaster1 0 master1 i = 100m*(time > 0 ? latch(v(run)*v(count0), max(v(low), 1 - v(run)), v(master1)) : -v(master1))
cmaster1 master1 0 1p
bcount1 0 count1 i = 100m*(time > 0 ? latch(v(run)*v(master1), max(v(high), 1 - v(run)), v(count1)) : -v(count1))
ccount1 count1 0 1p

* choose edge while clock low
bnext 0 next i = 100m*(time > 0 ? latch(v(run)*v(count1), max(v(low), 1 - v(run)), v(next)) : -v(next))
cnext next 0 1p

* rise every third edge
bfb fb vss v = v(vdd, vss)*(v(next)*v(clock) + v(first)*(1 - v(clock)))
.ends div3
