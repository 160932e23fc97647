# elmwood-gate

elmwood-gate is per-tile clocking IP for SKY130. A charge-pump PLL multiplies a 48 MHz reference
to 960 MHz, and each tile divides that clock by 4/3, 3/2, 5/3 or 2 in a two-stage quadrature ring that
is injection-locked to it. The injection is gated by the tile's own Q phase (self-synchronized gating,
after W. Deng et al., "A Compact and Low-Power Fractionally Injection-Locked Quadrature Frequency
Synthesizer Using a Self-Synchronized Gating Injection Technique for Software-Defined Radios", IEEE
JSSC, Sep. 2014, Section III.A), so a register write moves a tile to 720, 640, 576 or 480 MHz without
relocking the PLL. Every block is hand-written SPICE on the kit's devices.

## Block diagram

```
 ref 48 MHz ─► PFD ─► CP ─► filter ─► vctrl ─► 3-stage ring (16 bands) ─► CML-to-CMOS ─► clk960 ──► tile
               ▲      ▲                 ▲                                       │                      │
               │   cp_code       preset taps                                    ▼                      ├─► 2-stage ring ◄─ 8-bit DAC
               └──────────── ÷5 ◄── ÷2 ◄── ÷2 (TSPC) ◄──────────────────────────┘                      │   pulse shaper, NAND with Q, PMOS switch
 constant-gm bias ─► CP, filter taps, ring, buffers, tile DAC                                          ├─► tile buffers ─► clk_i, clk_q
                                                                                                       └─► ÷8 prescaler ─► cal_clk
```

| block | file | circuit |
|---|---|---|
| constant-gm bias | circuits/bias.spice | beta multiplier on res_high_po with a start-up leg, six 10 µA outputs |
| PFD | circuits/pfd.spice | two resettable flip-flops, AND and reset delay, pfd_hold |
| charge pump | circuits/charge_pump.spice | cascoded current steering, dummy branch held by an lvt follower, 3-bit code (64 to 141 µA in ×1.12 steps) |
| loop filter | circuits/loop_filter.spice | 8.8 kΩ res_high_po, 65 pF and 2.6 pF cap_mim_m3_1, preset taps at 0.47·vdd and ±I_g·R_g |
| ring VCO | circuits/vco.spice | three differential stages, lvt pairs, symmetric loads, 16 bands of switched MIM |
| CML-to-CMOS | circuits/cml2cmos.spice | differential amplifier and inverters for the divider, the tile and 100 fF of route |
| feedback divider | circuits/fb_divider.spice, circuits/tspc_div2.spice | TSPC ÷2, ÷2 and a self-correcting ÷5 |
| tile divider | circuits/tile_divider.spice | two-stage ring, 8-bit DAC, pulse shaper, NAND-gated PMOS injection switch, inj_str, inj_en |
| tile buffers | circuits/tile_buffer.spice | matched I and Q differential-to-CMOS buffers with a glitch-free enable |
| prescaler | circuits/prescaler.spice | three TSPC ÷2 stages, enabled during calibration |

circuits/pll_top.spice and circuits/tile_top.spice wire the blocks together.

## Results

The figures below come from the loop bench (benches/loop.py) on transistor schematics, in the run of
`make check` on a clean clone (`signoff run signoff/elmwood.toml`, 1.5 µs after the step). No figure
comes from the model or from an extracted layout yet, and the run is noiseless, so the jitter figure
is deterministic jitter only.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| loop.lock_error_ps | at most 100 ps | 34.9 | 64.0 | 34.7 | loop bench, schematic |
| loop.tile_slips | 0 cycles | 0 | 0 | 0 (239.97 cycles) | loop bench, schematic |
| loop.power_mw | at most 18 mW (typical) | 5.16 | 4.98 | 5.60 | loop bench, schematic |
| loop.dj_pp_ps (drift) | at most 30 ps (slow) | 36.2 (7.9) | 31.7 (8.0), unmet | 229 (3.9), see below | loop bench, schematic |
| loop.switch_overdrive_v | at least 0.3 V (plan) | 1.01 | 0.97 | 1.13 | loop bench, schematic |
| loop.band, loop.vctrl_v | 0.60 to 1.10 V (plan) | 7, 0.786 V | 6, 0.778 V | 15, 0.709 V | loop bench, schematic |
| loop.kvco_mhz_per_v, loop.cp_code | | 274, 1 | 204, 4 | 230, 3 | loop bench, schematic |
| loop.dac_code (free-running) | | 79 (559.4 MHz) | 115 (559.1 MHz) | 24 (562.3 MHz) | loop bench, schematic |

The rows loop_lock_typical, tile_lock_typical, loop_lock, tile_lock and power are met. Every other
row stands in signoff/pending with its reason, and `make check` prints that list. At the fast corner
the tile counts 239.97 cycles against 240 in the window, so it does not slip, but its clock shows
229 ps of peak-to-peak time interval error, so it sits at the edge of its locking range there. The DAC
step is 5.6 MHz per code at that corner, coarser than the planned 3 MHz, and this stands as an open
item too. The lock
transient and the VCO bands at typical are plotted in doc/plots/ by scripts/plots.py, from the
development run at typical over the same 1.6 µs, whose figures equal the CI run's. Block figures are in doc/datasheet.rst, and the
review of the plan in doc/design_review.rst.

![lock transient](doc/plots/lock_transient.png)

![VCO bands](doc/plots/vco_tuning.png)

## Set-up

```
make sim      # the loop at the typical corner, and its plots in doc/plots/
make check    # tests, every sign-off configuration, and the open items
```

Each command installs the Python packages it needs (requirements.txt). The machine must provide
ngspice 45, the SKY130 kit (sky130A) under $PDK_ROOT, Python 3.11 and `signoff`, the project's
sign-off command. `make check` runs `signoff run` on every configuration in signoff/ and prints
signoff/pending. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the state of the project today.

## Loop bench

benches/loop.py runs once for each corner of the sign-off. It measures the blocks at that corner
through the sign-off's header and netlist, and then runs the whole transistor loop:

1. The preset taps of the loop filter are found from an operating point.
2. Every band of the VCO is measured at the three taps, loaded by the CML-to-CMOS buffer, the feedback
   divider and 115 fF. The band nearest 960 MHz at the middle tap is kept, its locked control
   voltage is found on its own curve and refined twice, and cp_code is the code whose current times
   the measured gain is nearest 100 µA × 200 MHz/V.
3. The tile's free-running frequency (injection off) is measured against the DAC code, and the code
   nearest 576 MHz is kept.
4. The loop (PLL and one tile at divide-by 5/3, every block as transistors) runs first with
   pfd_hold asserted, to find the feedback edges. It then runs again for 1.5 µs after the release of
   pfd_hold, with the reference advanced by 1 ns against the feedback. The time step is at most
   1/50 of a 960 MHz cycle (trap), and far smaller at the clock edges.

The reference is a 200 ps-edge source through a kit inverter (sky130_fd_sc_hd__inv_2), clk960 carries
100 fF of route to the tile, and the IP has its own supply, so the power figure is the IP's alone.
The figures are computed by elmwood/measure.py, whose tests are in tests/test_measure.py.

| figure | meaning |
|---|---|
| loop.lock_error_ps | largest reference-to-feedback edge offset over the last 20 reference cycles |
| loop.tile_slips | tile cycles gained or lost against 240 over the same window |
| loop.dj_pp_ps, loop.dj_drift_ps | peak-to-peak time interval error of clk_i over the last 5 reference cycles, and the phase drift over that window (noiseless run, so deterministic jitter only) |
| loop.power_mw | supply power of the PLL and one tile over the last 20 reference cycles |
| loop.step_ps, loop.peak_error_ps, loop.settle_ns | the starting step, the largest error after it, and the time to stay within 5% of the step |
| loop.band, loop.vctrl_v, loop.kvco_mhz_per_v, loop.cp_code, loop.dac_code | the setting that the bench chose |
| loop.switch_overdrive_v | overdrive of the tile's injection switch when it conducts |
| loop.cpu_s | ngspice CPU time of the whole bench at that corner |

The loop bench is the longest run. It takes far more than the plan's 20 minutes a corner, because
the solver needs about 4.5 iterations and 20 ms for every time point of the 600-transistor loop
(doc/failures/loop-cpu_time.md). Its ngspice CPU time (loop.cpu_s, the whole bench: block
measurements, alignment run and loop run) was:

| corner | CI run, 1.5 µs after the step, whole bench | development run, 2.0 µs after the step, with forced time points at the end |
|---|---|---|
| typical | 2640 s (44 min) | about 79 min for the loop run alone |
| slow | 2303 s (38 min) | about 75 min for the loop run alone |
| fast | 3117 s (52 min) | about 82 min for the loop run alone |
Each corner runs on one core, and `signoff run` takes the three corners in parallel, so `make check`
takes about as long as the slowest corner: on 8 cores the whole `.ci/run` took about 52 minutes, of
which the specification check took 2643 s. Every corner is over 30 minutes, so the specification's
two-run scheme (a behavioural settling run and ten reference cycles on transistors) is the next step
for the loop bench.

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the two top levels |
| benches/ | the loop bench, block benches (benches/blocks/, run with `benches/blocks/run DECK CORNER`) and the behavioural loop (benches/dev/) |
| elmwood/ | measurements and corner headers in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, failure notes and plots |
| tests/ | tests and their inputs (tests/cases/) |
