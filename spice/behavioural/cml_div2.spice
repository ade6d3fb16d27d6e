* Nerquad quadrature divider, behavioural model

.subckt cml_div2 vdd vss osc_p osc_n i_p i_n q_p q_n ibias
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
* Latch data passes a gain of 2 about mid-level, which pulls any level left
* between the rails back to a rail.
.func latch(data, enable, state) {enable*(clamp(2*data - 0.5) - state)}

* square up the clock
* The clock level saturates at 0.5 V of differential input, so it is flat
* for most of each half cycle.
bclock clock 0 v = ease(0.5 + v(osc_p, osc_n))
bhigh high 0 v = clamp(20*v(clock) - 19)
blow low 0 v = clamp(1 - 20*v(clock))

* toggle latches, 10 ps time constant
* The latches move only while the clock is flat, and they only choose which
* clock edge reaches an output. The output edges are the clock edges
* themselves. The operating point forces each latch to zero.
bheld 0 held i = 100m*(time > 0 ? latch(v(next), v(high), v(held)) : -v(held))
cheld held 0 1p
bnext 0 next i = 100m*(time > 0 ? latch(1 - v(held), v(low), v(next)) : -v(next))
cnext next 0 1p

* pick edges for i and q
* i toggles on rising clock edges, q on falling ones.
blevel_i level_i 0 v = v(next)*v(clock) + v(held)*(1 - v(clock))
blevel_q level_q 0 v = (1 - v(next))*v(clock) + v(held)*(1 - v(clock))

* drive CML levels
bi_p i_p vss v = 1.4 + 0.3*(2*v(level_i) - 1)
bi_n i_n vss v = 1.4 - 0.3*(2*v(level_i) - 1)
bq_p q_p vss v = 1.4 + 0.3*(2*v(level_q) - 1)
bq_n q_n vss v = 1.4 - 0.3*(2*v(level_q) - 1)

* load bias input
* 30 kOhm puts the pin near 0.6 V, where the diode-connected nfet would hold it.
rbias ibias vss 30k
.ends cml_div2
