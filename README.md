# Nerquad

Nerquad is an integer-N charge-pump PLL on SKY130 that makes the 1.2 GHz I and Q clocks of a DDR4-2400 interface from a 100 MHz reference. A complementary LC oscillator runs at 2.4 GHz with a 3-bit capacitor bank, a CML divide-by-2 gives the I and Q phases, and two TSPC stages and a modulo-3 counter close the loop at N = 24. The loop uses a type-4 PFD with lock-window samplers, a current-steering pump of 500 uA with a replica amplifier, and a passive third-order filter. A beta-multiplier bias feeds every block, and the pump current is set as a voltage over a resistor matched to R1, so that Icp·R1 tracks only the supply. Every block is a hand-written ngspice subcircuit on the kit's devices.

```
ref_in ─► ref_rx ─ref─► pfd ─up, dn─► charge_pump ─vpump─► loop_filter ─vctrl─► vco ═ coil
            │ clk_cfg    ▲  │ up_late, dn_late                                 ║ osc_p, osc_n
            │ ref_ok     │  ▼                                                  ▼
            ▼            │ (calibration logic, later)                       cml_div2
                         │ fb                                               ║ I     ║ Q
                        div3 ◄── tspc_div2 ◄── tspc_div2 ◄── clk_i ◄── out_buffer  out_buffer ─► clk_q
   bias ─► ibias of vco, cml_div2, out_buffers; icp of charge_pump; vpark of loop_filter
```

## Results

Every figure below comes from one CI run on this machine (`.ci/run` on a clean clone of commit e263100, 2026-12-20, which runs `signoff run signoff/nerquad.toml`). Figures marked schematic are transistor simulations of the SPICE netlists with junction areas and estimated wire loads; figures marked model come from the loop model fitted to those schematic benches at the same corner. No block is drawn or extracted yet. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, high R and C) and ff_cold (1.89 V, −40 °C, low R and C).

| Row | Limit | tt | ss_hot | ff_cold | Kind | Status |
|---|---|---|---|---|---|---|
| osc_low, lowest band frequency in the window | ≤ 2.34 GHz | 2.24 | 2.22 | 2.27 | schematic | met |
| osc_high, highest band frequency in the window | ≥ 2.46 GHz | 2.52 | 2.53 | 2.52 | schematic | met |
| osc_overlap, smallest overlap of adjacent bands | ≥ 20 % | 44.3 | 34.4 | 52.8 | schematic | met |
| osc_slope, tuning slope spread (stretch) | ≤ 35 % | 19.1 | 17.4 | 21.5 | schematic | met |
| bandwidth at the lock point | 1 to 3 MHz | 1.87 | 1.96 | 2.18 | model | met |
| phase_margin at the lock point | ≥ 50° | 63.0 | 59.6 | 63.4 | model | met |
| spur, reference spur | ≤ −40 dBc | −77.0 | −74.4 | −76.6 | schematic | met |
| static_phase, worst of three vctrl points | ≤ 20 ps | 4.18 | 5.28 | 3.04 | schematic | met |
| static_phase_mismatch, 30 mismatch samples (project row) | ≤ 20 ps | | 31.6 | | schematic | missed, listed |
| lock_window, wrong up_late or dn_late flags (project row) | 0 | 0 | 0 | 0 | schematic | met |
| quadrature, 30 mismatch samples | ≤ 4 ps | 1.47 | | | schematic | met |
| quadrature_corners | ≤ 4 ps | 0.066 | 0.035 | 0.104 | schematic | met |
| quadrature_pins, 30 mismatch samples (stretch) | ≤ 4 ps | 7.43 | | | schematic | missed |
| duty, 30 mismatch samples | 45 to 55 % | 49.5 to 51.1 | | | schematic | met |
| duty_corners | 45 to 55 % | 50.3 | 50.8 | 49.7 | schematic | met |
| divide_chain, clk_i cycles per fb cycle (project row) | 12 | 12 | 12 | 12 | schematic | met |
| ref_ok_delay (project row) | ≤ 100 ns | 38.0 | 49.6 | 29.4 | schematic | met |
| ref_ok_steady, ref_ok glitches (project row) | 0 | 0 | 0 | 0 | schematic | met |
| bias_startup (project row) | ≤ 2000 ns | 642 | 718 | 567 | schematic | met |
| lock_tt and lock, phase error in lock | ≤ 50 ps | 21.5 | 32.1 | 11.3 | schematic, whole loop | met |
| lock_tt_freq and lock_freq, frequency error in lock | ≤ 100 ppm | 12.0 | 46.5 | 9.1 | schematic, whole loop | met |
| agreement, model against transistors after the step | ≤ 20 % | 17.4 | 42.0 | 16.9 | schematic and model | missed at ss_hot, listed |
| power of the analog blocks in lock | ≤ 36 mW | 14.4 | | | schematic, whole loop | met |

Rows of the specification that are not built yet (jitter, cold start, drift, settling, ten cycles, logic, flow) and every miss above are listed, with their reasons, in `signoff/pending`, which CI prints. Stretch rows are printed and gate nothing.

The whole-loop run starts 300 ps from lock at the band and vctrl that the model picks. The transistors settle with more overshoot and a slower ring near 3.5 MHz than the model predicts (plot below), which is why agreement misses at ss_hot; the cause is not found yet.

The plots are drawn by `python3 -m nerquad.plots` from the loop benches of the same CI run; `make` draws the tt set from its own run.

![Phase-step response at tt, schematic and model](doc/plots/step_tt.png)

![Phase-step response at ss_hot, schematic and model](doc/plots/step_ss_hot.png)

![Lock transient at tt, schematic](doc/plots/lock_tt.png)

![Oscillator tuning curves at tt, schematic](doc/plots/tuning_tt.png)

## Getting started

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 and the packages in `requirements.txt`, and the sign-off tool `signoff`, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the model and the whole transistor loop at the typical corner, draws the tuning curves, the lock transient and the step responses into `doc/plots`, and prints the CPU times of the transistor deck and of the model for the same 2 us as a benchmark |
| `make test` | the test command of CI: pytest, then `signoff run signoff/nerquad.toml` |
| `python3 -m nerquad.swap FOLDER BAND [VCTRL] BLOCK ...` | closes the loop at tt with the named blocks as transistors and the rest behavioural |
| `.ci/run` | builds the Python environment from scratch and runs `make test` |

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 100 MHz reference |
| rst_n | input | active-low reset of div3 and of the clk_cfg divider |
| en | input | enables the bias and the oscillator |
| cal | input | parks the filter at vpark and steers the pump into its dump node |
| band0, band1, band2 | input | capacitor bank code, band0 the least significant bit; code 0 is the highest band |
| clk_i, clk_q | output | 1.2 GHz I and Q clocks, CMOS, 100 fF load each |
| clk_cfg | output | reference divided by 2, clock of the calibration logic |
| ref_ok | output | low within 100 ns of the last reference edge |
| up_late, dn_late | output | PFD outputs still asserted about 1 ns after their edge (lock window) |

In this release en, cal and band are driven from outside; the calibration logic that drives them is later work.

## Benches

Every bench feeds its clocks through a source impedance with real edges and loads each block with its next stage. Transients use trap with 50 steps a 2.4 GHz cycle, finer where picoseconds are measured.

| Bench | Blocks | Figures |
|---|---|---|
| osc | vco, coil, cml_div2 as load, bias | band edges on the corner's own window, overlap, slope spread, gain at lock, tank capacitance by part |
| pump | pfd, charge_pump, loop_filter, bias, with a short oscillator run for the gain | static phase error at three vctrl points, reference spur, lock window faults, pump currents |
| match | pfd, charge_pump, loop_filter, bias | static phase error over 30 mismatch samples at ss_hot |
| divider, buffer | cml_div2, out_buffer, tspc_div2 as load | quadrature error at the divider and at the pins, duty cycle |
| chain | tspc_div2, div3 | divide ratio from clk_i to fb |
| ref_rx | ref_rx | ref_ok timing and steadiness |
| bias | bias | currents, Icp·R1, vpark, start-up time |
| model | every block | bandwidth, phase margin, Icp·R1, band and lock point from the band search |
| loop | every block, the whole transistor deck | lock phase and frequency error, power, agreement with the model |

The model bench characterises the oscillator (frequency against vctrl for each band), the pump (up and down currents at three vctrl points), the PFD's both-on time and the filter (.ac with its real loads), fits the loop model to them, picks the band as the band search will with the filter parked at vpark, and gives bandwidth and phase margin at that lock point. The loop bench repeats that characterisation, presets the band and vctrl from it, places the reference about 300 ps after the first feedback edge, and runs the whole transistor deck for 2 us. It then starts the event-driven model from the transistors' measured state and compares the two phase-error records cycle by cycle.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil, the top level nerquad_pll.spice, and behavioural stand-ins in spice/behavioural |
| benches/ | plain ngspice decks |
| nerquad/ | the loop model, measurements, and the command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the measurements and the model |
| doc/ | design review, design failures and plots |

## Run times

| What | Figure | Run |
|---|---|---|
| ngspice CPU time of the 2 us whole-transistor loop run at tt | 2217 s (37 min) | loop bench at tt in the CI run above |
| CPU time of the event-driven model for the same 2 us at tt | 0.042 s, a ratio of 53 000 | same run |
| ngspice CPU time of the loop run at ss_hot and ff_cold | 2068 s and 2360 s | same run |
| CI wall time on this machine (8 cores), `.ci/run` with an empty HOME | 2954 s (49 min) | the CI run above |

The loop bench has a limit of 60 minutes a corner, and CI runs the three corners side by side with the other benches. The CI wall time is set by those three runs, so it is above the 30 minutes that CI aims at. `make` prints the two CPU times of its own tt run as a benchmark.
