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

RESULTS_TABLE

## Getting started

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 and the packages in `requirements.txt`, and the sign-off tool `signoff`, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the model and the whole transistor loop at the typical corner and draws the tuning curves, the lock transient and the step responses into `doc/plots` |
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

TIMES_SECTION
