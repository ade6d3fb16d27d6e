* RC charge for the run and reader tests
v1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.tran 10p 8n 0 10p

.control
run
meas tran vout_tau find v(out) at=2n
wrdata rc_charge.txt v(out)
.endc
.end
