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

RESULTS_TABLE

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
   pfd_hold, with the reference advanced by 1 ns against the feedback. The last 5 reference cycles
   run at 200 time steps per 960 MHz cycle, the rest at 50.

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

CPU_TABLE

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the two top levels |
| benches/ | the loop bench, block benches (benches/blocks/, run with `benches/blocks/run DECK CORNER`) and the behavioural loop (benches/dev/) |
| elmwood/ | measurements and corner headers in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, failure notes and plots |
| tests/ | tests and their inputs (tests/cases/) |
