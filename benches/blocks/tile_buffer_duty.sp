Tile output buffer duty per cycle, from ideal ring-like inputs
.include corner.spice
.include circuits/tile_buffer.spice

.param cm=1.25
.param swing=0.5
.param rsource=1k
.param nper=16
.param nlead=48
.param t0={nlead/480e6}
.param t1={t0+nper/480e6}
.param t2={t1+nper/576e6}
.param t3={t2+nper/640e6}
.param t4={t3+nper/720e6}

* Supply the buffer and sink the bias
vdd vdd 0 {vdd}
ibias ib 0 10u
ven out_en 0 {vdd}

* Step the input through the four tile frequencies with continuous phase
* The lead-in at 480 MHz lets the duty loop settle from the operating point.
* One transient holds one mismatch sample, because every reset draws the devices again.
vphase phase 0 pwl(0 0 {t0} {nlead} {t1} {nlead+nper} {t2} {nlead+2*nper} {t3} {nlead+3*nper} {t4} {nlead+4*nper})

* Drive I and Q in quadrature through the ring's source impedance
bip ip_s 0 v={cm + swing/4*sin(2*pi*v(phase))}
bin in_s 0 v={cm - swing/4*sin(2*pi*v(phase))}
bqp qp_s 0 v={cm + swing/4*sin(2*pi*(v(phase) - 0.25))}
bqn qn_s 0 v={cm - swing/4*sin(2*pi*(v(phase) - 0.25))}
rip ip_s ip {rsource}
rin in_s in {rsource}
rqp qp_s qp {rsource}
rqn qn_s qn {rsource}

* Load clk_i with the prescaler and route, clk_q with route
xdut ip in qp qn out_en ib clk_i clk_q vdd 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

.options method=trap
.tran 4p {t4} 0 4p

.control
run
let vmid = mean(v(vdd))/2
compose freqs values 480e6 576e6 640e6 720e6
let nper = 16
let settle = 3
let cycles = 12
let tseg = 48/480e6
let seg = 0
while seg < 4
  let f = freqs[seg]
  let period = 1/f
  let fmhz = f/1e6
  let tstart = tseg + settle*period
  echo "measuring $&fmhz MHz"

  * Take the duty of every cycle after settling
  foreach clk clk_i clk_q
    let dmin = 100
    let dmax = 0
    let dsum = 0
    let k = 1
    while k <= cycles
      meas tran tr when v($clk)=$&vmid rise=$&k td=$&tstart
      meas tran tf when v($clk)=$&vmid fall=1 td=$&tr
      meas tran tn when v($clk)=$&vmid rise=1 td=$&tf
      let duty = 100*(tf - tr)/(tn - tr)
      let dsum = dsum + duty
      if duty < dmin
        let dmin = duty
      end
      if duty > dmax
        let dmax = duty
      end
      let k = k + 1
    end
    let dmean = dsum/cycles
    echo "duty_{$clk}_{$&fmhz}_min = $&dmin"
    echo "duty_{$clk}_{$&fmhz}_max = $&dmax"
    echo "duty_{$clk}_{$&fmhz}_mean = $&dmean"
  end

  * Report the quadrature and the supply power
  meas tran edge_i when v(clk_i)=$&vmid rise=2 td=$&tstart
  meas tran edge_q when v(clk_q)=$&vmid rise=1 td=$&edge_i
  let qdeg = 360*(edge_q - edge_i)/period
  echo "q_lag_deg_$&fmhz = $&qdeg"
  let tend = tstart + cycles*period
  meas tran idd avg i(vdd) from=$&tstart to=$&tend
  let power_mw = -idd*2*vmid*1e3
  echo "buffer_power_mw_$&fmhz = $&power_mw"

  let tseg = tseg + nper*period
  let seg = seg + 1
end
.endc
.end
