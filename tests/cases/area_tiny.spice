* Tiny netlist for the area estimate

.subckt unit a b size=2
* gate 2 x 0.5 and diffusion 0.5 + 0.5
xn a b 0 0 sky130_fd_pr__nfet_01v8 w={size} l=0.5 ad={0.25*size} as={0.25*size}
xr a b 0 sky130_fd_pr__res_high_po w=1
+ l=5
.ends unit

.subckt top a b
* two units at the default size and one at twice it
xu1 a b unit
xu2 a b unit
xu3 a b unit size=4
* four 10 x 10 MIM units, counted once although both m and mult are given
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4
* two fingers of 3 x 0.15 without ad and as, and a standard cell
xp a b 0 0 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
xinv a b 0 0 1 1 sky130_fd_sc_hd__inv_1
cwire a 0 10f
.ends top
