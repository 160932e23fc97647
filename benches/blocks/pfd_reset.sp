pfd at zero phase error, 48 MHz
.include corner.spice
.include circuits/pfd.spice

.options method=trap maxstep=5p
.param fref=48e6 skew=65p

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
vref ref_src 0 pulse({vdd} 0 2n 200p 200p {0.5/fref-200p} {1/fref})
xref ref_src ref vdrive 0 bench_inv
vfb fb_src 0 pulse({vdd} 0 {2n+skew} 100p 100p {0.5/fref-100p} {1/fref})
xfb fb_src fb vdrive 0 bench_fb_driver
vhold pfd_hold 0 0

* load each output with a switch gate and its route
xdut ref fb pfd_hold up upb dn dnb vdd 0 pfd
cup up 0 7f
cupb upb 0 7f
cdn dn 0 7f
cdnb dnb 0 7f

.tran 5p 110n

.control
run
echo "running pfd at zero phase error"
let supply = v(vdd)[0]
let mid = supply/2

* measure the pulses of the fourth cycle
meas tran t_ref when v(ref)=$&mid rise=4
meas tran t_fb when v(fb)=$&mid rise=4
meas tran t_up_rise when v(up)=$&mid rise=4
meas tran t_up_fall when v(up)=$&mid fall=4
meas tran t_dn_rise when v(dn)=$&mid rise=4
meas tran t_dn_fall when v(dn)=$&mid fall=4
meas tran t_upb_fall when v(upb)=$&mid fall=4
meas tran t_upb_rise when v(upb)=$&mid rise=4
meas tran t_dnb_fall when v(dnb)=$&mid fall=4
meas tran t_dnb_rise when v(dnb)=$&mid rise=4
meas tran up_peak max v(up) from=$&t_up_rise to=$&t_up_fall
meas tran dn_peak max v(dn) from=$&t_dn_rise to=$&t_dn_fall
let phase_error_ps = 1e12*(t_ref - t_fb)
let up_width_ps = 1e12*(t_up_fall - t_up_rise)
let dn_width_ps = 1e12*(t_dn_fall - t_dn_rise)
let ref_to_up_ps = 1e12*(t_up_rise - t_ref)
print phase_error_ps up_width_ps dn_width_ps ref_to_up_ps up_peak dn_peak

* measure how closely the complements cross
let up_skew_rise_ps = 1e12*(t_upb_fall - t_up_rise)
let up_skew_fall_ps = 1e12*(t_upb_rise - t_up_fall)
let dn_skew_rise_ps = 1e12*(t_dnb_fall - t_dn_rise)
let dn_skew_fall_ps = 1e12*(t_dnb_rise - t_dn_fall)
print up_skew_rise_ps up_skew_fall_ps dn_skew_rise_ps dn_skew_fall_ps

* measure the reset delay line
meas tran t_both when v(xdut.both_n)=$&mid fall=4
meas tran t_delayed when v(xdut.dl3)=$&mid fall=4
let delay_line_ps = 1e12*(t_delayed - t_both)
print delay_line_ps

* measure power over four reference cycles
meas tran q_supply integ i(vsup) from=20n to=103.333n
let pfd_power_uw = -1e6*q_supply*supply/83.333e-9
print pfd_power_uw

* report the simulation cost
rusage trantime
.endc
.end
