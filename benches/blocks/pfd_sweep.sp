pfd output pulses against phase error
.include corner.spice
.include circuits/pfd.spice

.options method=trap maxstep=5p
.param fref=48e6 fb_delay=3n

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
vfb fb_src 0 pulse({vdd} 0 {fb_delay} 100p 100p {0.5/fref-100p} {1/fref})
xfb fb_src fb vdrive 0 bench_fb_driver
vhold pfd_hold 0 0

* load each output with a switch gate and its route
xdut ref fb pfd_hold up upb dn dnb vdd 0 pfd
cup up 0 7f
cupb upb 0 7f
cdn dn 0 7f
cdnb dnb 0 7f

.control
echo "sweeping the phase error from -2 ns to 2 ns"
* sweep the fb source delay around the 3 ns of ref
* The list holds delays, not offsets, because compose reads a leading minus as a subtraction.
compose delays values 1e-9 1.5e-9 2e-9 2.5e-9 2.8e-9 2.9e-9 2.95e-9 2.98e-9 3e-9 3.02e-9 3.05e-9 3.1e-9 3.2e-9 3.5e-9 4e-9 4.5e-9 5e-9
* add the 65 ps by which the slower ref driver lags
let driver_lag = 65e-12
let errors = vector(17)
let index = 0
repeat 17
  let delay_now = delays[index] + driver_lag
  alterparam fb_delay = $&delay_now
  reset
  tran 5p 85n
  let supply = v(vdd)[0]
  let mid = supply/2
  let t_ref = 0
  let t_fb = 0
  let t_up_rise = 0
  let t_up_fall = 0
  let t_dn_rise = 0
  let t_dn_fall = 0
  meas tran t_ref when v(ref)=$&mid rise=4
  meas tran t_fb when v(fb)=$&mid rise=4
  meas tran t_up_rise when v(up)=$&mid rise=4
  meas tran t_up_fall when v(up)=$&mid fall=4
  meas tran t_dn_rise when v(dn)=$&mid rise=4
  meas tran t_dn_fall when v(dn)=$&mid fall=4
  let phase = 1e12*(t_fb - t_ref)
  let up_ps = 1e12*(t_up_fall - t_up_rise)
  let dn_ps = 1e12*(t_dn_fall - t_dn_rise)
  let net = up_ps - dn_ps
  let error = net - phase
  echo "phase_ps = $&phase up_ps = $&up_ps dn_ps = $&dn_ps net_ps = $&net"
  let errors[index] = error
  destroy all
  let index = index + 1
end

* split the error into an offset and a departure from a straight line
let offset_ps = errors[8]
let linearity_ps = vecmax(abs(errors - offset_ps))
print offset_ps linearity_ps
.endc
.end
