pfd held and released, ref leading by 1 ns
.include corner.spice
.include circuits/pfd.spice

.options method=trap maxstep=5p
.param fref=48e6 skew=1065p

* define kit inverters for the drivers
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
.subckt bench_fb_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends bench_fb_driver

* supply the drivers apart from the PFD
vsup vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* drive ref and fb, fb as from the divider output stage
vref ref_src 0 pulse({vdd} 0 3n 200p 200p {0.5/fref-200p} {1/fref})
xref ref_src ref vdrive 0 bench_inv
vfb fb_src 0 pulse({vdd} 0 {3n+skew} 100p 100p {0.5/fref-100p} {1/fref})
xfb fb_src fb vdrive 0 bench_fb_driver

* hold until 50 ns (ref high at release), again from 86.9 ns inside an up pulse to 140 ns (ref low at release)
vhold hold_src 0 pwl(0 0 50n 0 50.1n {vdd} 86.9n {vdd} 87n 0 140n 0 140.1n {vdd})
xhold hold_src pfd_hold vdrive 0 bench_inv

* load each output with a switch gate and its route
xdut ref fb pfd_hold up upb dn dnb vdd 0 pfd
cup up 0 7f
cupb upb 0 7f
cdn dn 0 7f
cdnb dnb 0 7f

.tran 5p 180n

.control
run
echo "running pfd through two hold windows"
let supply = v(vdd)[0]
let mid = supply/2

* check the outputs stay low while held
meas tran up_max_held max v(up) from=1n to=50n
meas tran dn_max_held max v(dn) from=1n to=50n
meas tran upb_min_held min v(upb) from=1n to=50n
meas tran up_max_held2 max v(up) from=87.5n to=140n
meas tran dn_max_held2 max v(dn) from=87.5n to=140n

* measure the truncated pulse when hold is asserted
meas tran t_hold_on when v(pfd_hold)=$&mid rise=1 td=80n
meas tran t_up_cut when v(up)=$&mid fall=1 td=86n
let hold_to_up_low_ps = 1e12*(t_up_cut - t_hold_on)
print hold_to_up_low_ps

* measure the first pulses after each release
meas tran t_ref1 when v(ref)=$&mid rise=1 td=50.2n
meas tran t_up1 when v(up)=$&mid rise=1 td=50.2n
meas tran t_up1_fall when v(up)=$&mid fall=1 td=50.2n
meas tran t_dn1 when v(dn)=$&mid rise=1 td=50.2n
meas tran t_dn1_fall when v(dn)=$&mid fall=1 td=50.2n
let release1_ref_to_up_ps = 1e12*(t_up1 - t_ref1)
let release1_up_ps = 1e12*(t_up1_fall - t_up1)
let release1_dn_ps = 1e12*(t_dn1_fall - t_dn1)
print release1_ref_to_up_ps release1_up_ps release1_dn_ps
meas tran t_ref2 when v(ref)=$&mid rise=1 td=140.2n
meas tran t_up2 when v(up)=$&mid rise=1 td=140.2n
meas tran t_up2_fall when v(up)=$&mid fall=1 td=140.2n
meas tran t_dn2 when v(dn)=$&mid rise=1 td=140.2n
meas tran t_dn2_fall when v(dn)=$&mid fall=1 td=140.2n
let release2_ref_to_up_ps = 1e12*(t_up2 - t_ref2)
let release2_up_ps = 1e12*(t_up2_fall - t_up2)
let release2_dn_ps = 1e12*(t_dn2_fall - t_dn2)
print release2_ref_to_up_ps release2_up_ps release2_dn_ps

* check nothing fires between release and the next edge
meas tran up_max_released max v(up) from=50.3n to=65n
meas tran up_max_released2 max v(up) from=140.3n to=148n
meas tran dn_max_released2 max v(dn) from=140.3n to=148n

* measure held supply current
meas tran q_held integ i(vsup) from=100n to=140n
let held_power_uw = -1e6*q_held*supply/40e-9
print held_power_uw
.endc
.end
