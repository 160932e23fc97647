* Device contributions of a resistor network
vin in 0 dc 0 ac 1
rin in out 1k
xring out 0 block

.subckt block out vss
xn_sum out vss part r=2k
xn_tail_i out vss part r=4k
xcmpa_tail out vss part r=8k
.ends block

.subckt part a b r=1k
rchan a b {r}
.ends part

.control
set filetype=ascii
noise v(out) vin dec 2 1k 1meg 1
setplot noise1
write contributions.raw
.endc
.end
