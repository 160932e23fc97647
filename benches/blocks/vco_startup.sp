* vco start-up with and without a kick
.include corner.spice
.include circuits/vco.spice
.include circuits/cml2cmos.spice

* supplies and bias
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ivco_ib vco_ib 0 10u
icml_ib cml_ib 0 10u

* band 4 at the middle tap
vctrl vctrl 0 {0.47*vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}
vband3 band3 0 0
vband4 band4 0 0

xvco vctrl band0 band1 band2 band3 band4 vco_ib outp outn vdd 0 vco
xcml outp outn cml_ib clk vddc 0 cml2cmos
cclk clk 0 115f

* second copy kicked by pulling n1p to 0.2 V
vctrl_kick vctrl_kick 0 {0.47*vdd}
vdd_kick vdd_kick 0 {vdd}
ivco_ib_kick vco_ib_kick 0 10u
icml_ib_kick cml_ib_kick 0 10u
xvco_kick vctrl_kick band0 band1 band2 band3 band4 vco_ib_kick outp_kick outn_kick vdd_kick 0 vco
xcml_kick outp_kick outn_kick cml_ib_kick clk_kick vdd_kick 0 cml2cmos
cclk_kick clk_kick 0 115f
.ic v(xvco_kick.n1p)=0.2

.options method=trap maxstep=20p

.control
echo "progress: operating point"
op
let offset = v(outp) - v(outn)
let offset_mv = offset * 1e3
echo "balanced_offset_mv = $&offset_mv"

echo "progress: 60 ns with and without the kick"
tran 20p 60n
let vd = v(outp) - v(outn)
meas tran early_high max vd from=0 to=10n
meas tran early_low min vd from=0 to=10n
meas tran late_high max vd from=50n to=60n
meas tran late_low min vd from=50n to=60n
let early_swing = early_high - early_low
let late_swing = late_high - late_low
echo "unkicked_swing_0_10ns_v = $&early_swing"
echo "unkicked_swing_50_60ns_v = $&late_swing"

* time for outp - outn to first reach 0.8 V (-1 when never)
let vk = v(outp_kick) - v(outn_kick)
let start_free = -1e-9
let start_kick = -1e-9
meas tran start_free when vd=0.8 rise=1
meas tran start_kick when vk=0.8 rise=1
let free_ns = start_free * 1e9
let kick_ns = start_kick * 1e9
echo "unkicked_start_ns = $&free_ns"
echo "kicked_start_ns = $&kick_ns"
.endc
.end
