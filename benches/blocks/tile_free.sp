Tile divider free-running frequency over range and DAC code
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice
.include circuits/bias.spice

.param code=0 rng=0
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}
.param b6={vdd*(floor(code/64)-2*floor(code/128))}
.param b7={vdd*(floor(code/128)-2*floor(code/256))}
.param r0={vdd*(rng-2*floor(rng/2))}
.param r1={vdd*floor(rng/2)}

* Supply the tile apart from the buffer and the bias
* The run starts from the operating point, because the 8 pF DAC gate line needs about 1 us to settle after a supply ramp.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* Take both tile currents from the bias block
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdda 0 bias
vcp ib_cp vdda 0
vflt ib_flt vdda 0
vvco ib_vco vdda 0
vcml ib_cml vdda 0

* Hold the controls, injection off
vd0 dac0 0 {b0}
vd1 dac1 0 {b1}
vd2 dac2 0 {b2}
vd3 dac3 0 {b3}
vd4 dac4 0 {b4}
vd5 dac5 0 {b5}
vd6 dac6 0 {b6}
vd7 dac7 0 {b7}
vr0 range0 0 {r0}
vr1 range1 0 {r1}
vstr0 inj_str0 0 0
vstr1 inj_str1 0 0
ven inj_en 0 0
vclk clk960 0 0
ven_out out_en 0 {vdd}

* Nudge the ring by about 5 mV, a noise-sized start
ikick ip 0 pulse(0 1u 0.2n 50p 50p 0.3n 1)

* Load the divider with the buffer
vsettle settle 0 0
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib_tile ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en ib_tbuf clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

* Run on to 80 ns so that four periods after 40 ns read rings down to about 125 MHz, because
* the slowest codes at ss and -40 C run near 220 MHz and 60 ns held too few of their periods.
.options method=trap maxstep=25p rshunt=1e12
.tran 25p 80n

.control
set codes = ( 0 32 64 96 128 160 192 224 255 )
set ranges = ( 0 1 2 3 )
foreach r $ranges
  echo "range $r"
  foreach c $codes
    alterparam code=$c
    alterparam rng=$r
    reset
    run
    let vd = v(ip)-v(in)
    let tper = 0
    meas tran tper trig vd val=0 td=40n rise=1 targ vd val=0 td=40n rise=5
    let fmhz = 0
    if tper > 0
      let fmhz = 4/tper/1e6
    end
    meas tran swing pp vd from=40n to=60n
    meas tran cm_i avg v(ip) from=40n to=60n
    meas tran idd avg i(vdd) from=40n to=60n
    meas tran vsup avg v(vdd) from=40n to=60n
    let pw = -idd*vsup*1e3
    let tag = 1000*$r + $c
    echo "fmhz_rc$&tag = $&fmhz"
    echo "swing_rc$&tag = $&swing"
    echo "cm_i_rc$&tag = $&cm_i"
    echo "power_mw_rc$&tag = $&pw"
  end
end

* count the simulated tile time
let simulated = $#codes * $#ranges * 80
echo "simulated_ns = $&simulated"
.endc
.end
