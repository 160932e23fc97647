elmwood-gate datasheet
======================

Every figure below comes from a transistor schematic (sky130_fd_pr devices with junction areas and
estimated wire loads) simulated in ngspice 45. The bench that made it is named in each table, and
block benches are run with ``benches/blocks/run DECK CORNER``. No block is drawn yet, so no figure
comes from an extracted layout, and no figure comes from the model, which is not built yet. The
corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high) and
fast (ff, 1.89 V, −40 °C, resistors and capacitors low). No mismatch run has been made.

Closed loop
-----------

The closed-loop figures of the loop bench at each corner (lock error, tile slips, power,
deterministic jitter, and the band, codes and control voltage that the bench chose) are in the
results table of the README. The loop bench prints the injection switch overdrive too: 1.01 V at
typical, 0.97 V at slow and 1.13 V at fast, at the code chosen for 5/3 with inj_str 1.

Bias
----

Bench benches/blocks/bias_startup.sp, with each output terminated in a diode-connected PMOS, and
benches/blocks/bias_supply.sp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Each ib output, 3 µs after a 1 µs supply ramp from 0 V
     - 10.00 µA
     - 10.82 µA
     - 9.74 µA
   * - Output change from 1.71 to 1.89 V
     - +2.7%
     - +2.3%
     - +3.1%
   * - Power, six outputs included
     - 0.146 mW
     - 0.149 mW
     - 0.149 mW

Charge pump and loop filter
---------------------------

Benches benches/blocks/charge_pump_currents.sp, charge_pump_charge.sp, loop_filter_preset.sp and
loop_filter_leakage.sp, with an ideal 10 µA bench source in place of the bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Pump current at codes 0, 4 and 7 (vctrl 0.85 V)
     - 64.1, 101.1, 141.2 µA
     - 64.6, 101.9, 142.3 µA
     - 63.6, 100.4, 140.2 µA
   * - Worst up/down mismatch, vctrl 0.6 to 1.1 V, every code
     - 0.13%
     - 0.13%
     - 0.16%
   * - Net charge per reference cycle at zero phase error, code 4
     - −1.15 fC
     - −1.59 fC
     - −0.92 fC
   * - Pump power, code 4
     - 0.309 mW
     -
     -
   * - Preset taps low, middle, high
     - 0.689, 0.846, 1.002 V
     - 0.626, 0.808, 0.990 V
     - 0.749, 0.885, 1.020 V
   * - Leakage into vctrl with every preset off, vctrl 0.85 V
     - −0.4 pA
     - −1.15 nA
     - −0.6 pA
   * - Filter R, total C, C2 (AC sweep)
     - 8.79 kΩ, 67.6 pF, 2.62 pF
     - 10.52 kΩ, 75.9 pF, 2.94 pF
     - 7.35 kΩ, 59.8 pF, 2.32 pF

The pump codes follow 64·1.12^code µA from a 64 µA base and seven thermometer segments. With the
real bias in place of the bench source the low tap at the slow corner is 0.610 V, 10 mV inside the
0.60 to 1.10 V control window.

VCO and CML-to-CMOS buffer
--------------------------

Benches benches/blocks/vco_tuning.sp (VCO loaded by the real buffer, whose output drives 115 fF) and
benches/blocks/cml2cmos_clock.sp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Band 0 and band 15 at vctrl 0.846 V
     - 1308, 731 MHz
     - 1244, 643 MHz
     - 1627, 990 MHz
   * - Largest band step
     - 4.8%
     - 5.5%
     - 3.8%
   * - Fine range from 0.6 to 1.1 V, band 0, 8 and 15
     - 175, 132, 107 MHz
     - 140, 100, 79 MHz
     - 160, 133, 112 MHz
   * - VCO power in the 960 MHz band
     - 2.07 mW
     - 1.86 mW
     - 2.30 mW
   * - Buffer duty cycle at 960 MHz
     - 50.0%
     - 51.9%
     - 48.7%
   * - Buffer rise and fall (20 to 80%), 115 fF
     - 62, 54 ps
     - 73, 70 ps
     - 52, 40 ps
   * - Buffer power
     - 0.84 mW
     - 0.76 mW
     - 0.90 mW

The gain in the 960 MHz band is about 272 MHz/V at typical. At the fast corner 960 MHz is reached
only in band 15, at 0.71 V, and the slow-corner band 0 step exceeds the planned 5%. Both are open
(signoff/pending).

PFD, feedback divider and prescaler
-----------------------------------

Benches benches/blocks/pfd_reset.sp, pfd_sweep.sp, pfd_hold.sp, fb_divider_clock.sp,
fb_divider_startup.sp, fb_divider_fmax.sp, prescaler_clock.sp and prescaler_fmax.sp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - PFD minimum up and dn pulse at zero phase error
     - 456 ps
     - 614 ps
     - 346 ps
   * - PFD reset delay line alone
     - 212 ps
     - 283 ps
     - 157 ps
   * - PFD power at 48 MHz
     - 24.9 µW
     - 23.3 µW
     - 26.8 µW
   * - Feedback divider power at 960 MHz
     - 88 µW
     - 82 µW
     - 95 µW
   * - Highest input that the feedback divider divides
     - 6 GHz
     - 5 GHz
     - over 8 GHz
   * - Prescaler highest input, and power at 720 MHz
     - 6.0 GHz, 86 µW
     - 4.5 GHz, 80 µW
     - 7.0 GHz, 93 µW

The PFD's net pulse width follows the phase error from −2 to +2 ns with a slope of 1.00 and no dead
zone. The feedback divider has no reset and leaves every illegal state of its divide-by-5 within two
cycles, shown from four starting states at every corner.

Tile divider and buffers
------------------------

Benches benches/blocks/tile_free.sp (injection off), tile_lock.sp, tile_locktime.sp,
tile_switch.sp and tile_buffer.sp. The clock comes from a 50 ps-edge source through an inverter and
100 fF of route.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Free-running frequency at code 0 and code 255
     - 281.6, 919.6 MHz
     - 217.3, 764.7 MHz
     - 422.1, 1480 MHz
   * - Locking range at 5/3, inj_str 1, codes (free-running MHz)
     - 78 to 84 (551.8 to 568.0)
     - 131 and 135 lock (only these run)
     - 23 locks, 20 does not
   * - Locking range at 3/2, inj_str 1, codes
     - 96 to 108 (about 30 MHz)
     -
     -
   * - Switch overdrive at code 66, inj_str 3
     - 1.07 V
     - 1.05 V (ss, 1.71 V, 125 °C); 0.48 V (ss, 1.71 V, −40 °C)
     -
   * - Injection pulse width
     - 214 ps
     - 285 ps
     - 150 ps
   * - Lock time at 5/3 from a free-running start, code 83
     - 71 ns
     -
     -
   * - I to Q phase error in lock
     - −0.9°
     -
     -
   * - Buffer duty cycle at 719 MHz, and buffer power
     - 48.5%, 0.86 mW
     -
     -

The pulse shaper makes the injection window about 20% of the clk960 period, clear of one third and
one half at every corner, so divide-by 3/2 has the second harmonic it needs to lock. Injection pulls
the ring up, so the locking range at 5/3 is centred about 16 MHz (six codes) below the code whose
free-running frequency is 576 MHz. The loop bench therefore calibrates to 560 MHz with injection off.
inj_str 2 and 3 made locking worse in the tile bench, and the I common mode is 1.01 to 1.08 V at ss,
1.71 V and −40 °C, below the planned 1.1 V. Divide-by 4/3 and 2 were not run.
