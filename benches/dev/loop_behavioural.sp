elmwood-gate behavioural PLL loop
.include corner.spice

* loop parameters
.param fref=48e6 ndiv=20 f0=960e6 kvco=200e6 vlock=0.85 icp=100u
.param rzero=8.8k c1=65p c2=2.6p reset_delay=200p
.param phase_step=1n offset=0
.param start_count=10

.options method=trap

* reference
* Place the first reference edge exactly phase_step ahead of the feedback edge
* that the divider makes on VCO edge start_count, with the bridge delays matched.
Vref ref_source 0 PULSE(0 {vdd} {(start_count+0.25)/f0 + 1p - phase_step} 1p 1p {0.5/fref - 1p} {1/fref})
Aref [ref_source] [ref_d] threshold

* VCO
* The phase is kept as the excess over f0*time, in cycles, so that it stays small
* and its integration error stays far below a femtosecond.
Bexcess 0 excess I = 1e-9*kvco*(v(vctrl) - vlock)
Cexcess excess 0 1e-9 ic=0
Bvco vco 0 V = {vdd/2}*(1 + tanh(50*sin(2*pi*(f0*time + v(excess) - 0.25))))
Avco [vco] [vco_d] threshold

* step forcing
* An adc_bridge reports a crossing at the first time point after it, so the
* step must be short wherever a reference or feedback edge can fall. A 1 THz
* d_osc runs from 0.3 ns before to 1.2 ns after each nominal feedback edge, and
* the 1 pF on the VCO node lets the truncation-error control hold the step near
* 1 ps there. Either one alone leaves 20 ps steps at the crossings.
Cvco vco 0 1p
Vwindow window 0 PULSE(0 1 {(start_count+0.25)/f0 - phase_step - 300p} 1p 1p 1.5n {1/fref})
Aforce window force grid

* feedback divider
Adivider vco_d fb_d divider

* PFD
Aup high ref_d null reset up_d null flop
Adn high fb_d null reset dn_d null flop
Aboth [up_d dn_d] reset delay
Ahigh high tie

* charge pump and filter
Adac [ref_d fb_d up_d dn_d] [ref fb up dn] level
Bpump 0 vctrl I = icp*(v(up) - v(dn))/vdd
Rzero vctrl zero {rzero}
C1 zero 0 {c1} ic={vlock + offset}
C2 vctrl 0 {c2} ic={vlock + offset}

* digital models
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count={start_count} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model delay d_and(rise_delay={reset_delay} fall_delay={reset_delay})
.model tie d_pullup(load=0)
.model grid d_osc(cntl_array=[0 1] freq_array=[100e6 1e12] duty_cycle=0.5 init_phase=0 rise_delay=1e-14 fall_delay=1e-14)

.control
foreach offset 0 -0.02
  alterparam offset = $offset
  reset
  echo running 2.5 us with the filter preset $offset V from lock
  tran 20p 2.5u 0 20p uic
  rusage time
  set prefix = offset_
  set wave = loop_offset.txt
  if $offset = 0
    set prefix = ""
    set wave = loop.txt
  end

  * save waveforms
  set wr_singlescale
  set wr_vecnames
  wrdata $wave ref fb up dn vctrl

  * collect edge offsets
  * A failed meas keeps its old value, so every result is preset to an
  * impossible 1 s first and counted as missed if it is still there.
  let edges = 120
  let half = vecmax(ref)/2
  let ref_time = vector(edges)
  let error = vector(edges)
  let missed = 0
  let k = 1
  while k <= edges
    let ref_edge = 1
    let offset_edge = 1
    meas tran ref_edge when ref=$&half rise=$&k > /dev/null
    meas tran offset_edge trig ref val=$&half rise=$&k targ fb val=$&half rise=$&k > /dev/null
    if ref_edge = 1 | offset_edge = 1
      let missed = missed + 1
    end
    let ref_time[k-1] = ref_edge
    let error[k-1] = offset_edge*1e12
    echo edge $&k at $&ref_edge s, fb - ref $&offset_edge s
    let k = k + 1
  end

  * summarize against 5% of the 1 ns step
  let magnitude = abs(error)
  let lock_error = vecmax(magnitude[edges-20,edges-1])
  let peak_error = vecmax(magnitude)
  let undershoot = -vecmin(error)
  let drift = error[edges-1] - error[edges-11]
  let last = edges - 1
  while last >= 0
    if magnitude[last] > 50
      break
    end
    let last = last - 1
  end
  let settle = (ref_time[last+1] - ref_time[0])*1e9
  echo {$prefix}lock_error_ps = $&lock_error
  echo {$prefix}peak_error_ps = $&peak_error
  echo {$prefix}settle_ns = $&settle
  echo {$prefix}drift_ps = $&drift
  echo {$prefix}undershoot_ps = $&undershoot
  echo {$prefix}missed_edges = $&missed
end
.endc

.end
