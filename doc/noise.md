# Random-jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of Nerquad is an estimate. Each noise source is simulated with `.noise` on the schematic at the lock point, its sensitivity comes from a noiseless transient, and the phase-domain model shapes it through the loop. The figure is the rms jitter at clk_i from 10 kHz to 100 MHz, always called a random-jitter estimate. The method follows the behavioural approach of "A Behavioral Modeling Approach to the Design of a Low Jitter Clock Source" (Manganaro, Kwak, Cho and Pulincherry, IEEE Transactions on Circuits and Systems II, 2003), Sections II and III.

The model bench calls `noise.jitter_estimate(corner, folder, loop, band, v_lock)` with the loop it fitted at the corner, and `noise.report(jitter)` prints the figures. The estimate is kept in `noise_summary.json` in its folder, and `python3 -m nerquad.noise RUN_FOLDER doc/plots` draws `phase_noise_CORNER.png` from every summary under a run folder.

## Sources

| Source | Figure | Simulated | Reaches clk_i |
|---|---|---|---|
| Reference crystal | `jitter_ref_ps` | not simulated: white noise through double poles and zeros, on the crystal's figures | low-pass, H |
| Oscillator tank and core | `jitter_osc_ps` | impulse sensitivity from 20 charge kicks, noise currents into the tank at 16 points of the cycle | high-pass, 1 - H |
| Varactor gate bias | `jitter_gate_ps` | noise of the varactor drive, the gates' mean less vctrl, from the oscillator's own devices | high-pass |
| Loop filter | `jitter_filter_ps` | the filter's share of the varactor drive's noise | high-pass |
| Bias | `jitter_bias_ps` | the bias block's share of the varactor drive's noise | high-pass |
| Tail current | `jitter_tail_ps` | noise of the oscillator's supply current, times its tail sensitivity | high-pass |
| Pump | `jitter_pump_ps` | output current with both switches on, gated by the both-on duty, and the idle pump's share of the drive | low-pass and high-pass |
| Dividers | `jitter_divider_ps` | cml_div2, both TSPC stages and div3 at their switching points | at the pin, and low-pass through the loop |
| Output buffer | `jitter_buffer_ps` | out_buffer at its switching points | at the pin, and low-pass through the loop |
| Reference receiver | `jitter_receiver_ps` | ref_rx at its switching points | low-pass |

H = G/(1 + G) comes from the model's open-loop gain G through python-control. Every density is converted to time, so the jitter is the same whether it is counted at the oscillator or at the 1.2 GHz pin.

## Reference

The crystal is a 100 MHz oscillator of −95, −125, −140, −150 and −155 dBc/Hz at 100 Hz, 1 kHz, 10 kHz, 100 kHz and 1 MHz and above. Its phase noise is a white floor at −155 dBc/Hz raised by one section a decade, each a double pole followed by a double zero. A section falls at 40 dB/decade between its pole and its zero and is flat elsewhere, so alternating segments follow the 30 dB/decade of the 1/f³ region and the gentler slopes above it. The sections are placed first by the straight-line trend and then moved by least squares onto it. The model lies within 0.75 dB of the trend (`crystal_fit_db`).

## Oscillator

A first transient at 200 steps a cycle, without kicks, finds the oscillator's own period at the lock point. A second one kicks osc_p with 10 fC 20 times after 9 ns of start-up, 8.35 of those periods apart, so that the kicks step evenly through the cycle. The zero crossings of osc_p − osc_n on either side of each kick, three before it and three after the five that follow it while the amplitude recovers, give the phase step, and a Fourier series of three harmonics through the 20 steps is the impulse sensitivity h(x) in rad/C, whose peak is printed as `osc_isf_peak_rad_per_pc`. The run fails if the kicks leave more than three kick steps of the cycle uncovered, or if the series misses a kick by more than 10% of the peak. By the tank's symmetry, a kick into osc_n at phase x acts as one into osc_p at x + π.

The amplitude settles within 5 ns of the start and recovers from a kick with a time constant of 2.1 to 2.3 cycles over the corners, which puts the tank's loaded Q near 7, so the five recovery crossings leave about a tenth of the disturbance. That tenth shows in the result: with six recovery crossings the impulse sensitivity's rms reads 1.5% higher at tt, and with seven 2.7% higher, so the oscillator's share of the estimate may read a few percent low. The period still shortens by about 0.1% over the run. Each fit takes up this drift in its quadratic term, and the kicks then land a little later in the cycle each time, which the spacing of 8.35 periods tolerates beyond 0.4%, against 0.07% the other way.

In these runs the bias block stands as ideal sources of its output currents and vpark, and the divider's outputs carry the buffers' input capacitance in place of the buffers and the stages after them. A small deck takes both at the operating point, with the bias block driving the oscillator at rest, the divider and both buffers (about 20 uA a current and 15 fF at tt). In a run without kicks at tt (schematic), the bias block took over a quarter of the time and the buffers a third, and each moved the oscillator by under 1 ppm.

A second deck holds osc_p and osc_n at their voltages at 16 points of the same cycle and takes the noise currents into them at 2.4 GHz. The mean over the cycle of (h_p i_p + h_n i_n)² is the density of the phase rate, so the free-running phase noise falls at 20 dB/decade. It is printed as `osc_free_dbc_1mhz` at 2.4 GHz and as the equivalent white source at vctrl, `osc_white_nv` in nV/√Hz. Flicker noise that the core up-converts is not counted.

A third transient starts the oscillator with 5% more bias current and gives the tail sensitivity, `tail_mhz_per_ma`, from the change of frequency over the change of supply current against the first run between 4 and 9 ns. Every run starts the tank with a short current pulse, because an initial condition on the tank stalled ngspice at ss_hot.

## Loop, pump and bias

A deck at the lock point holds the filter at v_lock through a noiseless 1 GOhm resistor, with the pump idle and the oscillator at its operating point. The noise of the varactor drive is split by block into the gate, filter, bias and idle pump shares, and the noise of the oscillator's supply current is the tail source. Every element of the bench itself must stay below 0.1% of the drive's noise.

The pump's output current noise is taken with both switches on and the output held at v_lock. It flows only for the both-on time of each reference cycle, so the noise below the reference rate keeps duty² of its density and the white part folds in as duty − duty², with the duty both_on × f_ref (`pump_duty_pct`).

## Edges

One transient of the oscillator, the divider, both buffers, the feedback chain and the receiver, with the bias block as its currents and the PFD as its pin capacitance, finds the switching instants along three paths: from cml_div2's I latch through out_buffer to clk_i, on through both TSPC stages and div3 to fb, and from ref_in through ref_rx to ref. Each node's instant is its last crossing before that of the node after it.

A second deck holds every saved node at its value at each instant and takes, at the switching node, its noise current, its conductance and capacitance at 1 GHz. The PFD stands in both decks as its pin capacitance at mid-supply, taken in a small deck of its own, because its state made every operating point four times slower and its own transient took three quarters of the edge run's time. At tt it delays ref by 16 ps and lowers its slope by 4% against the whole PFD. The TSPC stage on clk_q is left out of both decks, since no path reads it. The node integrates its noise current for the time that it takes to reach the crossing, half its swing over its slope, against its conductance. White noise then moves each crossing by a variance that the edge rate spreads over the offsets, and slower noise moves the crossing by that time times the current over the charge.

The I path reaches clk_i at the pin and also, sampled at the reference rate, through the loop with the feedback path and the receiver. The two ways add in power, which leaves out their cancellation inside the loop band. The Q path is the mirror of the I path, so clk_q carries the same edge noise. The PFD's own edges are not counted.

## Run time

Each deck prints its own CPU time. The table gives them in CPU seconds for one estimate at each corner, run alone on the loop that the model bench fitted there (schematic).

| Deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| noise_loads | 1.0 | 1.5 | 1.6 |
| noise_osc, without kicks | 4.2 | 4.0 | 4.3 |
| noise_osc, kicks and tail | 38.3 | 39.9 | 53.5 |
| noise_tank | 7.7 | 4.0 | 11.5 |
| noise_loop | 2.9 | 3.0 | 3.2 |
| noise_pump | 1.2 | 1.7 | 1.8 |
| noise_pfd_load | 1.0 | 1.1 | 3.2 |
| noise_edges | 33.9 | 35.6 | 36.7 |
| noise_edge_points | 14.3 | 10.5 | 17.5 |
| all | 105 | 101 | 133 |

The decks of commit 05fc9aa took 330, 314 and 355 s in runs side by side with these. A deck's time varies by up to a third from run to run with the load on the machine.

The tank and switching-point decks start every operating point with gmin stepping, because plain Newton iteration failed at every held point at each corner. This nearly halves the switching points' time and leaves their results within 1e-9 of the former values.
