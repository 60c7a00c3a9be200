* RC step for the measurement cross-check
* R = 10 kohm, C = 100 fF, so RC = 1 ns; the source steps 0 to 1.2 V in 1 ps and back
vsupply in 0 pwl(0 0 0.1n 0 0.101n 1.2 20n 1.2 20.001n 0)
rseries in out 10k
cload out 0 100f
.option method=gear reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 2p
wrdata rc_rise.txt v(in) v(out) i(vsupply)
tran 1p 40n 0 2p
wrdata rc_both.txt v(in) v(out) i(vsupply)
quit
.endc
.end
