* Nerquad PFD input capacitance at the switching level
.param fload=1g
.csparam fload={fload}

* supply
vsupply vdd 0 {vdd}
vrst rst_n 0 {vdd}

* detector with ref and fb held mid-supply
xpfd vdd 0 ref fb 0 up upb dn dnb up_late dn_late pfd
vref ref 0 dc {vdd/2} ac 0
vfb fb 0 dc {vdd/2} ac 0

.control
set appendwrite
alter vref ac = 1
ac lin 1 $&fload $&fload
let ref_c = -imag(i(vref))/(2*pi*real(frequency))
wrdata noise_pfd_load.txt ref_c
destroy all
alter vref ac = 0
alter vfb ac = 1
ac lin 1 $&fload $&fload
let fb_c = -imag(i(vfb))/(2*pi*real(frequency))
wrdata noise_pfd_load.txt fb_c
quit
.endc

.end
