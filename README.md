# elmwood-gate

elmwood-gate is per-tile clocking IP for SKY130. A charge-pump PLL multiplies a 48 MHz reference
to 960 MHz, and each tile divides that clock by 4/3, 3/2, 5/3 or 2 in a two-stage quadrature ring that
is injection-locked to it. The injection is gated by the tile's own I and Q phases (self-synchronized
gating, after W. Deng et al., "A Compact and Low-Power Fractionally Injection-Locked Quadrature
Frequency Synthesizer Using a Self-Synchronized Gating Injection Technique for Software-Defined
Radios", IEEE JSSC, Sep. 2014, Section III.A), so a register write moves a tile to 720, 640, 576 or
480 MHz without relocking the PLL. Every block is hand-written SPICE on the kit's devices, and a
phase-domain model in Python carries the loop, the tile and the noise.

## Block diagram

```
 ref 48 MHz ─► PFD ─► CP ─► filter ─► vctrl ─► 3-stage ring (16 bands) ─► CML-to-CMOS ─► clk960 ──► tile
               ▲      ▲                 ▲                                       │                      │
               │   cp_code       preset taps                                    ▼                      ├─► 2-stage ring ◄─ range, 8-bit DAC
               └──────────── ÷5 ◄── ÷2 ◄── ÷2 (TSPC) ◄──────────────────────────┘                      │   pulse shaper, window, PMOS switch
 constant-gm bias ─► CP, filter taps, ring, buffers, tile DAC                                          ├─► tile buffers ─► clk_i, clk_q
                                                                                                       └─► ÷8 prescaler ─► cal_clk
```

| block | file | circuit |
|---|---|---|
| constant-gm bias | circuits/bias.spice | beta multiplier on res_high_po with a start-up leg, six 10 µA outputs |
| PFD | circuits/pfd.spice | two resettable flip-flops, AND and reset delay, pfd_hold |
| charge pump | circuits/charge_pump.spice | cascoded current steering, dummy branch held by an lvt follower, cp_code[2:0] in eight levels (64 to 141 µA in ×1.12 steps) |
| loop filter | circuits/loop_filter.spice | 8.8 kΩ res_high_po, 65 pF and 2.6 pF cap_mim_m3_1, preset taps at 0.47·vdd and ±I_g·R_g |
| ring VCO | circuits/vco.spice | three differential stages, lvt pairs, symmetric loads, 16 bands of switched MIM, filtered floor current |
| CML-to-CMOS | circuits/cml2cmos.spice | differential amplifier and inverters for the divider, the tile and 100 fF of route |
| feedback divider | circuits/fb_divider.spice | TSPC ÷2, ÷2 and a self-correcting ÷5 |
| tile divider | circuits/tile_divider.spice | two-stage ring, 2-bit range and segmented 8-bit DAC, pulse shaper, window from I and Q, NAND-gated PMOS switches, inj_str, inj_en |
| tile buffers | circuits/tile_buffer.spice | matched I and Q differential-to-CMOS channels biased from ib_tbuf, each with a duty loop and a glitch-free enable |
| prescaler | circuits/prescaler.spice | three TSPC ÷2 stages, enabled during calibration |

circuits/pll_top.spice and circuits/tile_top.spice wire the blocks together.

## Set-up

```
make sim      # model and loop benches at the typical corner, then the plots in doc/plots/
make check    # tests, every sign-off configuration, and the open items
```

Each command installs the Python packages it needs (requirements.txt). The machine must provide
ngspice 45, the SKY130 kit (sky130A) under $PDK_ROOT, Python 3.11 and `signoff`, the project's
sign-off command. `make check` runs `signoff run` on every configuration in signoff/ and prints
signoff/pending. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the state of the project today.

`make sim` prints every row's verdict, met or not, and fails only when a bench's simulation fails
(scripts/bench_status.py reads each bench's log). Longer runs are make targets of their own:
`make loop-long` (the first loop's whole-transistor run, 1.5 µs after a 1 ns step), `make duty`
(16 mismatch samples at slow) and `make runt` (twelve ratio changes at slow).

## How the benches work

benches/pll.py serves two benches, and benches/divider.py three. Each measures what it uses at its
own corner through the sign-off's header and netlist (elmwood/blocks.py and elmwood/blocknoise.py),
picks settings by the same rules as the start-up logic (elmwood/model/sequence.py), runs, and
prints its figures. Benches share no results.

- The band is found by the BAND rule: a binary search on 512-cycle feedback counts at the middle
  tap, then the neighbour band is counted and the nearer kept. cp_code comes from the GAIN rule,
  the code whose weight times the 2048-cycle count difference between the high and low taps is
  nearest the nominal product.
- The tile code comes from the calibration rule. Injection-off counts come from the free-running
  curve of each range, measured at a few codes and at the codes that bracket the target. Whether a
  code locks comes from the locking range measured at the free-running code: the bench clock puts
  the target 15 MHz below the free-running frequency, the tile beats, and its frequency swings
  between the two edges of its range (Adler), so one run gives both edges.
- The model bench (model) measures the tuning curve of the chosen band, the pump currents, R, C1
  and C2, the PFD's reset time, the tile's Adler parameters at each ratio and the noise of each
  block, and runs the model: margin and bandwidth with the sampling delay, a cold start from the
  middle tap through BAND, GAIN and lock, the twelve ratio changes, and the phase noise by source.
- The loop bench (loop) runs the whole transistor loop at divide-by 5/3 from lock, with the tile at
  its centred code: 10 reference cycles in lock, then the reference 1 ns earlier for 15 more. A
  settling run of 144 reference cycles follows, with the PFD, pump and filter on transistors and a
  phase integrator fitted to the measured tuning curve in place of the oscillator and dividers. The
  model is started from the static offset and residual frequency that each run measured, and
  loop.model_error_pct is the largest relative difference in the transistor run's step response,
  the settling run's undershoot and its settling time.
- The divider bench (divider) prints the free-running frequency at the lowest and highest codes, and
  for each ratio the range, the free-running and centre codes, the locking range in MHz and in DAC
  steps, the codes that lock as calibration sees them, the centre shift and a lock check of the
  centre code with its TIE.

The reference is a 200 ps-edge source through a kit inverter (sky130_fd_sc_hd__inv_2), clk960
carries 100 fF of route to the tile, and the IP has its own supply, so the power figure is the IP's
alone. The tile's injection is enabled 10 ns after the start of each run, once its ring runs, as
calibration enables it after its injection-off counts.

## Results

RESULTS_TABLE

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the two top levels |
| benches/ | the bench scripts, the configurations of the long make targets, block benches (benches/blocks/, run with `benches/blocks/run DECK CORNER`) and the behavioural loop of the first design (benches/dev/) |
| elmwood/ | block measurements, noise measurements, transient measurements, corner headers, and the phase-domain model (elmwood/model/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the datasheet plots and the bench completion check |
| doc/ | the datasheet, the design review table, failure notes and plots |
| tests/ | tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
