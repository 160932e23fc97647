* charge pump charge per reference cycle
.include corner.spice
.include circuits/bias.spice
.include circuits/charge_pump.spice

vdd vdd 0 {vdd}
vmeter vdd vdd_cp 0
vctrl vctrl 0 0.85

* bias block, its other outputs on diode loads
.subckt load ib vdd
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load
xbias ib ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias
xl_flt ib_flt vdd load
xl_vco ib_vco vdd load
xl_cml ib_cml vdd load
xl_tile ib_tile vdd load
xl_tbuf ib_tbuf vdd load

* code 4, 10.1 times the ring current, about 94 uA at typical
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 {vdd}

* pfd stand-in with 50 ps edges through kit inverters
.subckt driver in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

* three cycles at zero phase error, then up for 1 ns, up for 10 ns and down for 10 ns
vup_in up_in 0 pwl(0.000n {vdd} 2.000n {vdd} 2.050n 0 2.150n 0 2.200n {vdd} 22.800n {vdd} 22.850n 0 22.950n 0 23.000n {vdd} 43.600n {vdd} 43.650n 0 43.750n 0 43.800n {vdd} 64.400n {vdd} 64.450n 0 65.400n 0 65.450n {vdd} 85.200n {vdd} 85.250n 0 95.200n 0 95.250n {vdd})
vupb_in upb_in 0 pwl(0.000n 0 2.000n 0 2.050n {vdd} 2.150n {vdd} 2.200n 0 22.800n 0 22.850n {vdd} 22.950n {vdd} 23.000n 0 43.600n 0 43.650n {vdd} 43.750n {vdd} 43.800n 0 64.400n 0 64.450n {vdd} 65.400n {vdd} 65.450n 0 85.200n 0 85.250n {vdd} 95.200n {vdd} 95.250n 0)
vdn_in dn_in 0 pwl(0.000n {vdd} 2.000n {vdd} 2.050n 0 2.150n 0 2.200n {vdd} 22.800n {vdd} 22.850n 0 22.950n 0 23.000n {vdd} 43.600n {vdd} 43.650n 0 43.750n 0 43.800n {vdd} 106.000n {vdd} 106.050n 0 116.000n 0 116.050n {vdd})
vdnb_in dnb_in 0 pwl(0.000n 0 2.000n 0 2.050n {vdd} 2.150n {vdd} 2.200n 0 22.800n 0 22.850n {vdd} 22.950n {vdd} 23.000n 0 43.600n 0 43.650n {vdd} 43.750n {vdd} 43.800n 0 106.000n 0 106.050n {vdd} 116.000n {vdd} 116.050n 0)
xd_up up_in up vdd driver
xd_upb upb_in upb vdd driver
xd_dn dn_in dn vdd driver
xd_dnb dnb_in dnb vdd driver

xpump up upb dn dnb code0 code1 code2 ib vctrl vdd_cp 0 charge_pump

.options method=trap maxstep=10p
.tran 5p 127n

.control
rusage cputime
run
rusage cputime
echo "progress: transient done"

* charge into vctrl per cycle, each window starts 1 ns before its edge
let iin = vctrl#branch * 1e15
meas tran charge_zero_fc integ iin from=43.1n to=63.9n
meas tran charge_up1ns_fc integ iin from=63.9n to=84.7n
meas tran charge_up10ns_fc integ iin from=84.7n to=105.5n
meas tran charge_dn10ns_fc integ iin from=105.5n to=126.3n

* currents in the middle of the long pulses
let iua = vctrl#branch * 1e6
meas tran i_up_ua find iua at=91.7n
meas tran i_dn_ua find iua at=112.5n
let q_up_expected = i_up_ua * 10.05
let q_dn_expected = i_dn_ua * 10.05
let up10ns_error_pct = 100 * (charge_up10ns_fc - q_up_expected) / q_up_expected
let dn10ns_error_pct = 100 * (charge_dn10ns_fc - q_dn_expected) / q_dn_expected
print up10ns_error_pct dn10ns_error_pct

* pump supply over one cycle at zero phase error
let ipump = vmeter#branch * 1e6
meas tran supply_zero_ua avg ipump from=43.1n to=63.9n
let power_zero_mw = supply_zero_ua * 1e-3 * v(vdd)[0]
print power_zero_mw

* dummy tracking
let offset = (v(xpump.dummy) - v(vctrl)) * 1e3
meas tran dummy_offset_max_mv max offset from=43.1n to=63.9n
meas tran dummy_offset_min_mv min offset from=43.1n to=63.9n
meas tran dummy_offset_up10ns_mv min offset from=84.7n to=105.5n
meas tran dummy_offset_dn10ns_mv max offset from=105.5n to=126.3n
.endc
.end
