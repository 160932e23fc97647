# elmwood-gate

elmwood-gate is per-tile clocking IP for SKY130. A charge-pump PLL multiplies a 48 MHz reference
to 960 MHz, and each tile divides that clock by 4/3, 3/2, 5/3 or 2 in a two-stage quadrature ring that
is injection-locked to it. The injection is gated by the tile's own I and Q phases (self-synchronized
gating, after W. Deng et al., "A Compact and Low-Power Fractionally Injection-Locked Quadrature
Frequency Synthesizer Using a Self-Synchronized Gating Injection Technique for Software-Defined
Radios", IEEE JSSC, Sep. 2014, Section III.A), so a register write moves a tile to 720, 640, 576 or
480 MHz without relocking the PLL. Every block is hand-written SPICE on the kit's devices, a
phase-domain model in Python carries the loop, the tile and the noise, and the logic that starts
the PLL, watches its lock, calibrates each tile ratio and answers the APB bus is SystemVerilog
(rtl/).

## Block diagram

```
 ref 48 MHz ─► PFD ─► CP ─► filter ─► vctrl ─► 3-stage ring (32 bands) ─► CML-to-CMOS ─► clk960 ──► tile
               ▲      ▲                 ▲                                       │                      │
               │   cp_code       preset taps                                    ▼                      ├─► 2-stage ring ◄─ range, 8-bit DAC
               └──────────── ÷5 ◄── ÷2 ◄── ÷2 (TSPC) ◄──────────────────────────┘                      │   pulse shaper, window, PMOS switch
 constant-gm bias ─► buffers; ring current ─► VCO floor, CP, filter taps; both ─► tile DAC             ├─► tile buffers ─► clk_i, clk_q
                                                                                                       └─► ÷8 prescaler ─► cal_clk
```

| block | file | circuit |
|---|---|---|
| bias | circuits/bias.spice | beta multiplier on res_high_po with a start-up leg for the buffers; a Vgs-over-R ring current with its own start-up for the VCO floor, the pump and the filter taps; the tile DAC's reference from 78% ring current and 22% core current |
| PFD | circuits/pfd.spice | two resettable flip-flops, AND and reset delay, pfd_hold |
| charge pump | circuits/charge_pump.spice | cascoded current steering, dummy branch held by an lvt follower, cp_code[2:0] in eight levels (59.5 to 131 µA at typical in ×1.12 steps) |
| loop filter | circuits/loop_filter.spice | 8.8 kΩ res_high_po, 65 pF and 2.6 pF cap_mim_m3_1, preset taps at 0.47·vdd and ±I_g·R_g |
| ring VCO | circuits/vco.spice | three differential stages, lvt pairs, symmetric loads, 32 bands of switched MIM, floor from the filtered ring current |
| CML-to-CMOS | circuits/cml2cmos.spice | differential amplifier and inverters for the divider, the tile and 100 fF of route |
| feedback divider | circuits/fb_divider.spice | TSPC ÷2, ÷2 and a self-correcting ÷5 |
| tile divider | circuits/tile_divider.spice | two-stage ring, 2-bit range and segmented 8-bit DAC of cascoded, steered units, pulse shaper, window from I and Q, NAND-gated PMOS switches, inj_str, inj_en |
| tile buffers | circuits/tile_buffer.spice | matched I and Q differential-to-CMOS channels biased from ib_tbuf, each with a duty loop and a glitch-free enable |
| prescaler | circuits/prescaler.spice | three TSPC ÷2 stages, enabled during calibration |

circuits/pll_top.spice and circuits/tile_top.spice wire the blocks together.

## Set-up

```
make sim      # loop bench at typical and model bench at slow, then the plots in doc/plots/
make check    # tests, every sign-off configuration, and the open items
```

Each command installs the Python packages it needs (requirements.txt, cocotb among them). The
machine must provide ngspice 45, the SKY130 kit (sky130A) under $PDK_ROOT, Python 3.11, Icarus
Verilog and Verilator (.ci/run installs them from Debian when they are missing) and `signoff`,
the project's sign-off command. `make check` runs `signoff run` on every configuration in signoff/ and prints
signoff/pending. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the state of the project today.

`make sim` prints every row's verdict, met or not, and fails only when a bench's simulation fails
(scripts/bench_status.py reads each bench's log). It took 14 minutes on 8 cores (run sim_range). Longer runs are make targets of their own:
`make loop-long` (the first loop's whole-transistor run, 1.5 µs after a 1 ns step). `make
loop-fine` runs the loop bench at slow beside the same bench with its alignment, settling and
transistor runs at a quarter of their step (benches/loop_fine.toml), and scripts/step_compare.py
fails it when their static offsets or lock errors differ by more than 10 ps
(doc/failures/loop-static_offset_time_step.md). `make range` runs the range bench at all 28
points of the range (each process with its own and the opposite resistors and capacitors, at
1.71 and 1.89 V and at −40 and 125 °C) and writes its table, doc/range.rst, for the datasheet;
name the run with `RANGE_RUN=NAME`. `make duty`
(16 mismatch samples at slow) and `make runt` (twelve ratio changes at slow) run those two
benches of the sign-off configuration alone. `make logic` runs the logic bench and the reset test
alone, in about two minutes.

## How the benches work

benches/pll.py serves the gain, range, model and loop benches, and benches/divider.py the divider, duty
and runt benches. Each measures what it uses at its own corner, and sample where it has one,
through the sign-off's header and netlist (elmwood/blocks.py and elmwood/blocknoise.py), picks
settings by the same rules as the start-up logic (elmwood/model/sequence.py), runs, and prints its
figures. Benches share no results and read no other bench's log.

- The band is found by the BAND rule: a binary search on 512-cycle feedback counts at the middle
  tap, then the neighbour band is counted and the nearer kept. The search fails at once, with its
  reason, when the chosen band and its neighbour do not lie on either side of 960 MHz. cp_code
  comes from the GAIN rule, the code whose weight times the 2048-cycle count difference between
  the high and low taps is nearest the nominal product. Each ring run ends once its measured
  cycles are over.
- The tile code comes from the calibration rule. Injection-off counts come from the free-running
  curve of each range: code 128 of every range, then the codes that straddle the target, each from
  a run that starts the ring with a charge kick and counts eight cycles after three. Whether a
  code locks comes from the locking range that one beat run measures. The run counts the code's
  own free-running frequency first, then enables the injection with the bench clock putting the
  target 15 MHz below it, and 40 ns later reads the swing of the tile's frequency, which lies
  between the two edges of its range (Adler). The first beat run sits where the centre shifts
  measured before it (9 MHz before any) would centre the range. The divider, model and loop
  benches measure the range again at the predicted centre when that lies more than two codes
  from the code measured. The duty and runt benches place the centre from the first beat run,
  and the run at that code shows whether it locks.
- The gain bench (gain) runs the band search, the tuning curve of the chosen band, the pump
  currents, R, C1 and C2 and the PFD's reset time, and the model's margin and bandwidth with the
  sampling delay. It is the shortest bench that shows a fault of the pump or the filter, so the
  two planted circuit faults aim at its own rows, gain_margin and gain_bandwidth.
- GAIN picks cp_code once, at start-up, so the model and range benches also judge the loop at the
  other end of the temperature range. They run the chosen band there at both window ends and the
  middle tap, find the control voltage for 960 MHz, measure the pump at the chosen code and the
  filter at that temperature, and print the model's margin and bandwidth there. At an end that
  is the bench's own temperature the tuning curve through the taps serves.
- The model bench (model) measures the same, and runs the model: margin and bandwidth, and a cold
  start from the middle tap through BAND, GAIN and lock. Where the ratio_change and jitter rows
  bind (the slow corner) it also calibrates the tile at each ratio, which gives the Adler
  parameters, measures the noise of each block, and runs the twelve ratio changes and the phase
  noise by source. At every corner it also runs the chosen band at −40 and 125 °C for 960 MHz
  and for 960 MHz moved half a band step either way, which gives vctrl_temp_min and
  vctrl_temp_max, and the margin and bandwidth at the other end of the temperature range
  (phase_margin_temp_deg, bandwidth_temp_min_mhz and bandwidth_temp_max_mhz).
- The range bench (range) runs the band search, GAIN, the pump and filter, the margins, and the
  chosen band at the other end of the temperature range, with the margins there. Its rows hold
  every corner at 1.71 and 1.89 V and at −40 and 125 °C (twelve runs), and `make range` runs it at
  every point of the range.
- The loop bench (loop) runs the whole transistor loop at divide-by 5/3 from lock, with the tile
  at its centred code. The reference is placed on the feedback edges that the VCO and the
  feedback divider alone give at the preset control voltage, at the static offset to which the
  PFD, pump and filter of the settling run settle. After the tile has settled, 20
  reference cycles in lock (240 tile cycles, loop.tile_cycles_window) give the lock error, the
  tile's count and walk, the deterministic jitter, the power and the residual frequency, and then
  the reference is advanced by 1 ns for 5 more cycles. The settling run, which comes first,
  lasts 144 reference cycles with the PFD, pump and filter on transistors and a phase integrator
  fitted to the measured tuning curve in place of the oscillator and dividers. The model is started from the
  static offset and residual frequency that the transistor run measured, and
  loop.model_error_pct is the largest relative difference in the transistor run's step response,
  the settling run's undershoot and its settling time.
- The divider bench (divider) prints the free-running frequency at both ends of every range, and
  for each ratio the range, the free-running and centre codes, the locking range in MHz and in
  DAC steps at the centre code, the codes that lock as calibration sees them, the centre shift
  and a lock check of the centre code with its TIE.
- The duty bench (duty) runs at slow in each of 16 mismatch samples. Each sample reads code 128
  of every range and places each ratio from one beat run: the run sits where the ring's power
  law in the DAC current, and the centre shifts measured before it, would centre the range, and
  the rule above runs on that law's curve through the codes read. The centre code then runs at
  the nominal clock, which gives the duty of every tile cycle read once the tile has captured the
  frequency. Where the rule fails there or the code has not captured, the ratio is calibrated as
  the divider bench does it. A sample whose tile locks at no code it tries fails the bench.
- The lock bench (lock) calibrates the tile at every ratio at one point of the range and runs
  each centred code at the nominal clock. Its free-running curve comes from short reads of a
  few codes, as the span bench reads them, and each ratio's locking range from one beat run
  placed where the shifts measured before it would centre the range. It prints each ratio's
  locking range in MHz and in codes, its centre's shift, whether the centred code locks, the
  temperature that each code holds toward the inside of the range (from a short run 20 °C away,
  both sides at an interior temperature), the pulse shaper's width and height and the switch
  gate's low level, and the DAC's error through the twelve ratio changes at those codes. A
  centred code that does not lock leaves the calibration window on the side the tile ran to, as
  CAL's own lock test would have found it, and the centre of the codes left is run. Its rows
  hold both ends of the temperature range at both supplies at every corner. The slow and fast
  corners' own points are held by the divider bench's rows, so the lock bench runs at the other
  ten.
- The runt bench (runt) calibrates the tile at slow at every ratio, then steps it through the
  twelve ratio changes at those centred codes through its real control inputs, and prints the
  narrowest pulse and the tile's frequency over the last 50 ns of each change. The changes run
  as two chains of six, each from its own initial lock, side by side.

The logic bench (logic, tb/run.py) runs the SystemVerilog logic on Icarus under cocotb, with the
model standing in for the analog side (tb/plant.py). The feedback runs at the frequency of the
chosen band at the preset tap, and once the loop closes it follows the model's cycle-by-cycle lock
run (elmwood/model/loop.py) and then the reference. The prescaled tile clock runs at the
free-running frequency of the code with injection off, and with injection on at the target when
the Adler model locks and at the average beat frequency when it does not. The plant's parameters
are those of the slow corner from model and divider bench runs (tb/corner_slow.json,
generated by scripts/logic_corner.py). Sixteen cases compare the band, cp_code and every ratio's
stored code, range and width with the model's rules on the same plant, and cover the design
review's logic cases (doc/design_review.rst). The reset test asserts reset from power-up and from
each of the eight states and counts the outputs that are unknown. A planted fault makes
calibration store the lower edge of the locking range in place of its middle, and the logic bench
must fail.

The reference is a 200 ps-edge source through a kit inverter (sky130_fd_sc_hd__inv_2), clk960
carries 100 fF of route to the tile, and the IP has its own supply, so the power figure is the IP's
alone. Where a bench runs the tile without the PLL, clk960 comes from a 50 Ω source through a
taper of kit inverters (inv_4, inv_16, then two inv_16 side by side), which rises in 79 to 89 ps
into the route at ss, about as fast as the CML-to-CMOS stage's own output inverter. In a lock run the tile's injection is enabled 10 ns after the start, once its ring runs,
as calibration enables it after its injection-off counts, and in a beat run once the ring's
free-running cycles have been counted.

## Results

The table below comes from the sign-off run ci5: `.ci/run` on a clean clone of this design, with
an empty HOME, on the 8 cores of this machine with nothing else running; it passed in 3624 s
(SIGNOFF OPEN, every failed row on signoff/pending). doc/results.md holds every row and figure of
that run, generated from it by scripts/results.py. "Schematic" means
transistor schematics with junction areas and estimated wire loads; no block is drawn yet. The
model's jitter is an estimate from device noise and simulated sensitivities, and the transistor
runs are noiseless, so their jitter is deterministic jitter only. The model bench measures the
tile and the noise only at slow, where the ratio_change and jitter rows bind. The range bench
runs at every corner at 1.71 and 1.89 V and at −40 and 125 °C, twelve points in all, and the
table gives the worst of them.

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| loop.lock_error_ps | at most 100 ps | 33.6 | 52.0 | 48.9 | transistor run in lock and settling run, schematic |
| loop.lock_error_transistor_ps |  | 33.6 | 52.0 | 48.9 | transistor run, 20 cycles in lock, schematic |
| loop.lock_error_settling_ps |  | 32.9 | 33.6 | 32.2 | settling run, last 20 cycles, behavioural oscillator |
| loop.settling_static_ps, loop.static_offset_ps |  | 32.7, 33.1 | 33.1, 49.2 | 32.2, 47.6 | reference placed at the first, whole loop settles to the second, schematic |
| loop.tile_settle_move_ps | at most 5 ps (bench rule) | 0.62 | 1.18 | 0.21 | transistor run, two cycles before the window, schematic |
| loop.tile_cycles_window |  | 240 | 240 | 240 | transistor run, tile cycles against clk960 in the window |
| loop.tile_slips | 0 cycles | 0 | 0 | 0 | transistor run, schematic |
| loop.tile_walk_ps | at most 20 ps (own row) | 0.99 | 3.29 | 2.47 | transistor run, schematic |
| loop.dj_pp_ps | at most 30 ps (slow) | 15.2 | 15.7 | 27.5 | transistor run, noiseless, schematic |
| loop.power_mw | at most 18 mW (typical) | 7.42 | 6.20 | 8.88 | transistor run, schematic |
| loop.model_error_pct | at most 20% | 7.41 | 9.09 | 6.25 | model against both runs |
| loop.tile_slips_after_step |  | 0 | 0 | 0 | transistor run, schematic |
| loop.switch_overdrive_v |  | 0.903 | 0.881 | 1.01 | tile alone, schematic |
| gain.phase_margin_deg, gain.bandwidth_mhz | own rows, as the model's | 62.0, 1.51 | 61.1, 1.47 | 61.4, 1.35 | model, gain bench |
| model.phase_margin_deg | at least 55° | 62.0 | 61.1 | 61.4 | model |
| model.bandwidth_mhz | 1 to 2 MHz | 1.51 | 1.47 | 1.35 | model |
| model.phase_margin_temp_deg | at least 55° (own row) | 62.1 | 62.9 | 62.0 | model, the corner's cp_code at the other temperature end (both at typical) |
| model.bandwidth_temp_min_mhz, model.bandwidth_temp_max_mhz | 1 to 2 MHz (own rows) | 1.38, 1.47 | 1.27 | 1.33 | model, the corner's cp_code at the other temperature end |
| model.band, model.cp_code | band 4 to 27, code 1 to 6 (own rows) | 13 (2) | 6 (2) | 25 (1) | band search and GAIN on transistors |
| model.gain_difference |  | 188 | 183 | 189 | 2048-cycle tap counts on transistors |
| model.icp_ua |  | 74.5 | 58.6 | 82.7 | pump at the chosen code, schematic |
| model.vctrl_v | 0.65 to 1.05 V (own row) | 0.837 | 0.802 | 0.846 | tuning curve, schematic |
| model.vctrl_temp_min_v, model.vctrl_temp_max_v | 0.60 V and 1.10 V (own rows) | 0.732, 0.908 | 0.734, 0.946 | 0.782, 0.905 | the corner's band at −40 and 125 °C, schematic |
| model.kvco_local_mhz_per_v |  | 301 | 321 | 283 | tuning curve, schematic |
| model.cold_vctrl_v | 0.60 to 1.10 V (own row) | 0.837 | 0.802 | 0.846 | model cold start |
| range.band, range.vctrl_v | 4 to 27, 0.65 to 1.05 V (own rows) | 11 to 14, 0.734 to 0.878 | 6 to 9, 0.802 to 0.902 | 22 to 26, 0.784 to 0.922 | range bench at 1.71 and 1.89 V, −40 and 125 °C, schematic |
| range.vctrl_temp_min_v, range.vctrl_temp_max_v | 0.60 V and 1.10 V (own rows) | 0.628, 1.016 | 0.502, 1.088 | 0.725, 1.005 | the same, the point's band at both temperature ends |
| range.cp_code | 1 to 6 (own row) | 1 to 3 | 2 to 3 | 1 to 2 | the same |
| range.phase_margin_deg, range.bandwidth_mhz | own rows | 62.1, 1.36 to 1.47 | 61.0, 1.38 to 1.48 | 61.4, 1.35 to 1.48 | the same, model |
| range.phase_margin_temp_deg, range.bandwidth_temp_min_mhz to _max_mhz | own rows | 61.3, 1.28 to 1.61 | 59.8, 1.20 to 1.62 | 61.5, 1.33 to 1.45 | the same, model at the other temperature end |
| model.ratio_change_ns | at most 250 ns (slow) |  | 890 |  | model, Adler parameters from tile transients and the DAC's measured settling |
| model.jitter_rms_ps | at most 12 ps (slow) |  | 37.2 |  | model, estimate from device noise and simulated sensitivities |
| divider.free_min_mhz | at most 480 MHz | 201 | 183 | 224 | tile alone, schematic |
| divider.free_max_mhz | at least 720 MHz | 1096 | 853 | 1404 | tile alone, schematic |
| divider.lock_codes_4_3 (MHz, shift) | at least 1.5 codes | 3.13 (5.62, 2.50) | 3.75 (6.14, 3.72) | 3.37 (8.60, 4.13) | tile alone, schematic |
| divider.lock_codes_3_2 (MHz, shift) | at least 1.5 codes | 2.18 (4.19, 1.97) | 4.25 (8.11, 3.62) | 6.29 (12.0, 5.57) | tile alone, schematic |
| divider.lock_codes_5_3 (MHz, shift) | at least 1.5 codes; shift ±4 MHz | 3.43 (4.92, 2.27) | 2.55 (3.58, 2.20) | 5.15 (10.1, 4.90) | tile alone, schematic |
| divider.lock_codes_2 (MHz, shift) | at least 1.5 codes | 10.6 (16.4, 7.20) | 5.95 (6.87, 2.89) | 22.2 (29.8, 13.7) | tile alone, schematic |
| divider.tie_pp_ps_5_3 |  | 10.8 | 9.87 | 23.0 | tile alone at its 5/3 centre, noiseless, schematic |
| divider.hold_temp_c | at least 10 °C | 15.0 | 4.82 | 14.1 | tile alone, each calibrated code 20 °C either side, schematic |
| divider.dac_error_20ns_codes, _50us_codes | at most 0.25 code | 0.011, 0.009 | 0.109, 0.005 | 0.004, 0.004 | held DAC through the twelve ratio changes, schematic |
| span.spare_codes | at least 24 codes | 45.6 | 53.3, 53.8 at −40 °C | 57.8, 24.6 at 125 °C and 1.71 V | span bench, every end code starting, schematic |
| span_low.code_2 | at least 24 codes (fast, 16 samples) |  |  | 85.9 | span bench under mismatch, schematic |
| duty.duty_min_pct, duty.duty_max_pct | 47 to 53% (slow, 16 samples) |  | 48.77 to 50.99, every ratio locking in every sample |  | tile alone at each sample's centred codes, schematic |
| runt.min_pulse_ps | at least 556 ps (slow) |  | 669.7 (668.0 in run ci_sum4) |  | tile alone through the twelve changes, schematic |
| logic.failures | 0 cases | 0 |  |  | logic bench on Icarus around the model, slow corner's parameters |
| logic.cases | at least 6 cases | 18 |  |  | logic bench |
| logic.reset_unknown_outputs | 0 outputs | 0 |  |  | reset test on Icarus |

In ci5 these rows are met at every corner: loop_lock,
tile_lock, power, model_agreement, phase_margin, loop_bandwidth, dac_span_low and dac_span_high,
the four lock_range rows, dac_error_20ns and dac_error_50us, the span rows at the corners and at
both crossings, and the own rows tile_walk, vco_band, vctrl_after_band, vctrl_temp_min,
vctrl_temp_max, gain_code_spare, margin_after_temperature, bandwidth_after_temperature_low and
_high, cold_start_lock, cold_start_vctrl, gain_margin and gain_bandwidth; at the range bench's
twelve points the range rows other than range_vctrl_temp_min; deterministic_jitter at slow
(15.7 ps); span_low_code and span_low_start at fast in all 16 samples; duty_low and duty_high at
slow in all 16 samples; and at the lock bench's ten points every lock_range_across,
centre_locks_across, dac_error_20ns_across and dac_error_50us_across row, and
hold_temperature_fast_cold (14.3 °C). The PLL's own figures
(gain, model and range benches) are the same as in the sign-off run ci_tile to the digits shown.
no_runt is met at slow (669.7 ps against 556 ps). The logic rows logic_bench, logic_cases and logic_reset are met (18 cases, no
failure, no unknown output after reset).

These miss and stand in signoff/pending with their figures, attempts and reasons: jitter
(37.2 ps, model estimate), jitter_tile_sum (13.9 ps), ratio_change (890 ns, from the 5/3 range
that the model bench read at slow), centre_shift_5_3 (4.90 MHz at fast), hold_temperature
(4.82 °C at slow, where the 5/3 code's drift changes sign with the tail current,
doc/failures/tile_divider-temperature_hold.md), span_spare_fast_hot_1v89 (18.6 codes) and
range_vctrl_temp_min (0.502 V at slow, 1.89 V, 125 °C, where band 8 does not hold 960 MHz at
−40 °C, design review P1). The flow and bring-up rows are not built yet. The range sweep outside
CI (`make range`, datasheet, loop across the range) adds the points with the opposite passives,
and the crossings sweep below the blocks at the four crossings.

The locking ranges came down from the earlier sign-off run's (7.7 MHz at 5/3 and slow, 9.24 MHz at
4/3) wherever the earlier run read them early in the tile's start-up: the beat window now opens
40 ns after the injection, which itself follows the free-running count
(doc/failures/calibration-beat_window_start.md). At 5/3 the width read at one code still moves by
about 1 MHz with the detuning (doc/failures/calibration-beat_reading_5_3.md), which
signoff/pending keeps open.

The duty bench reads each sample's duty two Adler time constants after the injection starts.
Once, at slow without mismatch, a run settled to 7.2 time constants was set beside it (run
nom_slow, schematic):

| ratio | duty read at 2τ | duty after 7.2τ |
|---|---|---|
| 4/3 | 49.51 to 50.12% | 49.50 to 50.12% |
| 3/2 | 49.61 to 50.32% | 49.61 to 50.27% |
| 5/3 | 49.54 to 50.46% | 49.53 to 50.46% |
| 2 | 50.00 to 50.09% | 49.99 to 49.99% |

The largest difference is 0.098 points, inside the 0.2 points that the reading after capture is
allowed.

The lock transient at typical (loop bench), the bands of the search and the chosen band's curve,
and the phase noise by source at slow (model bench) are plotted in doc/plots/ by scripts/plots.py
from the loop bench at typical and the model bench at slow, drawn by `make sim` (run sim_range)
before the tile's reference took its share of the core current and its tail gates moved onto
the sum node. The loop's blocks are the same; the tile's noise sources differ by the figures in
the jitter row below.

![lock transient](doc/plots/lock_transient.png)

![VCO bands](doc/plots/vco_tuning.png)

![phase noise by source](doc/plots/phase_noise.png)

### Tile across the range

The lock bench ran at all ten of its points in the sign-off run ci5 (schematic); doc/lock.rst,
included in the datasheet, tables each point, and the slow and fast corners' own points are the
divider bench's rows above.

| figure | limit | result | run |
|---|---|---|---|
| lock.lock_codes, worst ratio | at least 1.5 codes | 1.56 (ss, −40 °C, 1.89 V) to 4.92 at the ten points | ci5 |
| lock.centre_locks | 1 | 1 at each of the ten | ci5 |
| lock.dac_error_20ns_codes | at most 0.25 code | 0.0029 to 0.048; 0.0046 at ss, 1.71 V, −40 °C (0.362 before the sum path's change) | ci5 |
| lock.dac_error_50us_codes | at most 0.25 code | 0.0035 to 0.0079 | ci5 |
| lock.hold_temp_c, inward | at least 10 °C at ff, −40 °C, 1.71 V (own row) | 14.3 there and 11.6 at ss, 125 °C, 1.89 V; 0.83 (tt, −40 °C, 1.71 V) to 5.70 at the other eight (pending, hold_across) | ci5 |
| lock.pulse_width_ps, pulse_height_v | | 164 to 239 ps, lowest peak 1.60 V | ci5 |
| span.spare_codes at 1.89 V | at least 24 codes | 66.7 at ss, −40 °C; 18.6 at ff, 125 °C (pending) | ci5 |
| model.jitter_tile_sum_ps | at most 5 ps (slow, own row) | 13.9 (pending; 27.8 before the sum path's change) | ci5, model estimate |
| model.jitter_tile_devices_ps, jitter_tile_tails_ps | | 10.3, 3.4 | ci5, model estimate |
| model.jitter_rms_ps | at most 12 ps (slow) | 37.2 (pending; VCO 32.7) | ci5, model estimate |
| model.ratio_change_ns | at most 250 ns (slow) | 890.3 (pending) | ci5, model |

The model's tile split comes from ngspice's per-device .noise contributions, grouped by device
name: the tails' own devices from the supply current, and the DAC units and sum diode from the
noise at the tails' mirror node times the tails' transconductance. The earlier figure of 39.5 ps
took all the tail noise from the supply current and understated the sum path by 3.3 dB. The tile now
carries four times the DAC's current on four times the sum diode's area at a sum-to-tail gain of
0.40 to 1.33, with the tails unchanged, and a 3.4 pF MIM keeps the sum's ramp; the tails copy the
diode's relative noise whatever the gain, so the sum path halved, and 5 ps needs about 7.6 times
this area again. A sum mirror of gain 0.57 on 0.8 µm fingers that brought the sum path to
6.12 ps (run model_slow2) narrowed the locking ranges and lost the 4/3 lock at fast, so it is not
in the circuit (doc/failures/tile_divider-sum_path_noise.md,
tile_divider-lock_range_long_tails.md).

### Crossings

`make crossings` runs each block's shortest bench once at the four crossings, the points of the
range that the three corners do not cover (run crossings_v2, schematic). The full table with
each cell's figures is doc/crossings.rst, written by scripts/crossings_table.py.

| block | bench | slow_cold (ss, 1.71 V, −40 °C, R and C high) | fast_hot (ff, 1.71 V, 125 °C, R and C low) | slow_passives_low (ss, 1.71 V, 125 °C, R and C low) | fast_passives_high (ff, 1.89 V, −40 °C, R and C high) |
|---|---|---|---|---|---|
| bias | bias_startup.sp | works | works | works | works |
| PFD | pfd_reset.sp | works | works | works | works |
| charge pump | charge_pump_currents.sp | works (−0.09%) | fails, +1.44% one-sided mismatch at 0.60 V | works (−0.13%) | works (−0.18%) |
| loop filter | loop_filter_leakage.sp | works | fails, −23.8 nA leakage at 0.60 V | works | works |
| VCO | vco_tuning.sp | works, band 6 at 0.860 V | works, band 23 at 0.814 V | works, band 18 at 0.784 V | works, band 12 at 0.778 V |
| CML-to-CMOS | cml2cmos_clock.sp | works, 51.92% duty | works, 49.76% | works, 51.64% | works, 48.76% |
| feedback divider | fb_divider_startup.sp | works | works | works | works |
| prescaler | prescaler_clock.sp | works | works | works | works |
| tile buffer | tile_buffer_duty.sp | fails, 48.46% at 720 MHz | works | works | works |
| tile divider | tile_free.sp | works | fails, 0.47 V of swing at range 0 code 0 | works | works |

Each failed cell stands in signoff/pending under its own key (crossing_pump_fast_hot,
crossing_filter_leak_fast_hot, crossing_buffer_duty_slow_cold and crossing_tile_swing_fast_hot)
with its cause. The pump's one-sided figure comes from the idle up switch's leakage with the
dummy at its rail, and with both sides on, as in lock, the mismatch there is −0.04 to −0.20%.
The tile's span rows at the two crossings kept as rows with `at` are met (span bench, runs
span2_slow and span2_fast).

### CPU time and run time

Every bench prints the transistor time it simulated, by kind, and the ngspice CPU it spent, as
figures: sim_loop_ns (whole loop), sim_tile_ns (tile alone), sim_vco_ns (VCO, divider, detector
and pump alone), sim_settling_ns (the settling run's detector, pump and filter), sim_noise_ns
(the noise runs), the ngspice CPU of each kind (cpu_loop_s, cpu_tile_s, cpu_vco_s,
cpu_settling_s and cpu_noise_s) and the whole ngspice CPU, cpu_s. The plan's budget is a count
of simulated nanoseconds per bench and corner, because CPU per ns differs by about two between
machines.

In the sign-off run ci5 each bench printed these counts and its CPU (schematic, one corner or
point a run, eight bench runs at a time on the machine, a second ngspice run inside a bench only
on a free core):

| bench | runs | whole loop | tile alone | VCO and divider | settling run | noise runs | CPU a run | plan's count |
|---|---|---|---|---|---|---|---|---|
| loop | typical, slow, fast | 699 ns | 507 to 713 ns | 399 to 430 ns | 3031 ns | | 806 to 944 s | loop 700 ns, tile 600 ns, VCO and divider 300 ns |
| divider | typical, slow, fast | | 625.6 µs | | | | 1079 to 1226 s | tile 2.5 µs |
| model | typical, fast | | | 370 to 442 ns | | | 48 to 54 s | VCO and divider 600 ns |
| model | slow | | 2964 ns | 376 ns | | 442 ns | 700 s | VCO and divider 600 ns, tile 2 µs and noise |
| gain | typical, slow, fast | | | 249 to 280 ns | | | 28 to 32 s | VCO and divider 600 ns |
| range | twelve points | | | 304 to 337 ns | | | 34 to 39 s | VCO and divider 300 ns (crossing rows) |
| span | corners and four points | | 274 to 442 ns | | | | 87 to 126 s | tile 300 ns (crossing rows) |
| span_low | 16 samples at fast | | 191 to 284 ns | | | | 53 to 79 s | tile 100 ns a sample |
| duty | 16 samples at slow | | 1391 to 1949 ns | | | | 468 to 654 s | tile 0.9 µs a sample |
| runt | slow | | 4559 ns | | | | 1638 s | tile 4.5 µs |
| lock | ten points | | 1872 to 2311 ns | | | | 722 to 980 s | tile about 1 µs a point |

The divider bench's tile count holds 622.6 µs of DAC runs with the ring held (the twelve ratio
changes, each setting held 50.2 µs for the 50 µs read, and the start from the gate at vdd), which
cost seconds of CPU for their length, and about 3 µs of the ring's own runs. In all the benches
spent 26911 s of ngspice CPU; the specification check took 3548 s and the three planted faults,
which all failed their rows, 60 s.

On 8 cores the whole `.ci/run` took 3624 s (60 minutes) in ci5, with nothing else running on the
machine. Its tile runs took 0.32 to 0.39 s of CPU per ns, about the faster of the plan's two rates; at
the slower one (0.75 s per ns of tile, 3 s per ns of whole loop) the same run would take about
twice as long, near CI's 120 minutes, so the run time stays open in signoff/pending (cpu_budget).
Two changes made this run shorter than the one before it. Every transient deck runs on ngspice's
KLU solver, which gave the same edges as the default sparse solver (to 4e-16 s in a free-running,
a beat, a capture and a centre-lock run at ss and ff) for about 17% less CPU at the same load; the .noise decks keep the
default solver, because KLU breaks .noise, and a bench refuses a .noise deck that asks for KLU.
Whole benches did not all repeat to every digit: against runs before the change the runt
bench's shortest pulse moved from 668.0 to 669.7 ps, the loop bench's lock error at typical from
33.4 to 33.6 ps and its deterministic jitter at fast from 28.3 to 27.5 ps, and the lock bench's
worst ratio at tt, −40 °C, 1.89 V from 2.82 to 2.71 codes (runs ci_sum4 and lock_t_m40_189
against ci5), so where a run starts from a kick or a retry the solvers' rounding shows in the
second or third digit.
The duty bench places each ratio of a sample from code 128 of each range and one beat run, which
took a sample from 1.92 to 2.01 µs of tile to 1.39 to 1.52 µs, with the same centre codes but one
and the same duty figures (seeds 1 and 2 at slow, runs duty2_slow and k_duty2_slow;
doc/design_review.rst, S5). Merging the bench clock's kit inverter fingers into one device a side
cut 10% more, but left one lock run at ff, 125 °C with no tile clock, so the clock keeps the kit
cells (doc/failures/bench-clock_merged_fingers.md).

Every bench's count is over the plan's where the table shows it. The lock bench spends four beat
runs and four centre-lock runs a point, which its method cannot shorten; the duty bench one beat
run and one capture run a ratio; the runt bench its twelve changes of 250 ns in two chains; the
loop bench's tile runs and its VCO and divider runs, and the range bench, a few tens of ns each.
signoff/pending keeps them as cpu_budget. No planted fault reruns the loop, duty or lock bench:
the two circuit faults fail the gain bench's rows gain_margin and gain_bandwidth, and the logic
fault the logic bench.

The first loop's whole-transistor run (`make loop-long`, 1.5 µs after a 1 ns step) was not rerun
on the repaired circuits. On the first design it gave a lock error of 34.9, 64.0 and 34.7 ps at
typical, slow and fast, and took 38 to 52 minutes of CPU a corner.

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the two top levels |
| benches/ | the bench scripts, the configuration of the long loop run (loop_long.toml), block benches (benches/blocks/, run with `benches/blocks/run DECK CORNER`) and the behavioural loop of the first design (benches/dev/) |
| elmwood/ | block measurements, noise measurements, transient measurements, corner headers, and the phase-domain model (elmwood/model/) |
| rtl/ | the logic in SystemVerilog, one module a file, and the GAIN table generated from the model |
| tb/ | the logic bench, its reset test and the model of the analog side that they run around |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the datasheet plots, the bench completion check, and the generators of the GAIN table, the logic bench's corner, the lock, range and crossings tables and the results page |
| doc/ | the datasheet, the design review table, the results of the last sign-off run (results.md, generated), failure notes and plots |
| tests/ | tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
