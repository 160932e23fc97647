wrdata samples for the measurement tests
vin in 0 pulse(0 1.8 1n 100p 100p 1n 4.2n)
r1 in out 1k
c1 out 0 1p
vdd sup 0 1.8
rl sup 0 1.8k
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 100p 10n
wrdata pulse.txt v(in) v(out) i(vdd)
unset wr_singlescale
wrdata paired.txt v(in) v(out)
set wr_singlescale
unset wr_vecnames
wrdata bare.txt v(in) v(out)
.endc
.end
