elmwood-gate datasheet
======================

Every figure below names the bench that made it and says where it comes from. Block figures
come from transistor schematics (sky130_fd_pr devices with junction areas and estimated wire
loads) simulated in ngspice 45, with block benches run by ``benches/blocks/run DECK CORNER``.
Loop dynamics, cold start, ratio change and jitter come from the phase-domain model in
elmwood/model/, fed by the model bench at the same corner. No block is drawn yet, so no figure
comes from an extracted layout. The corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V,
125 °C, resistors and capacitors high) and fast (ff, 1.89 V, −40 °C, resistors and capacitors
low). Random jitter and phase noise are estimates from device noise and simulated
sensitivities, because ngspice has no periodic noise analysis.

Closed loop
-----------

The figures of the model, loop and divider benches at each corner are in the results table of
the README, each with the run that made it.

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

The pump decodes cp_code[2:0] into seven thermometer segments on a 64 µA base, so it has eight
levels. At typical with the 10 µA bench source and vctrl at 0.85 V (charge_pump_currents.sp):

.. list-table::
   :header-rows: 1

   * - cp_code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Up current (µA)
     - 64.1
     - 72.1
     - 80.1
     - 90.1
     - 101.1
     - 113.1
     - 126.1
     - 141.2

The pump codes follow 64·1.12^code µA from a 64 µA base and seven thermometer segments. With the
real bias in place of the bench source the low tap at the slow corner is 0.610 V, 10 mV inside the
0.60 to 1.10 V control window.

VCO and CML-to-CMOS buffer
--------------------------

Bench benches/blocks/vco_tuning.sp: every band at the middle tap (0.47·vdd), the VCO biased by
the bias block and loaded by the real CML-to-CMOS buffer, the feedback divider and 115 fF.
The band capacitors are 2.1, 3.8, 7.9 and 16.5 fF per side, so every step stays under 5%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Band nearest 960 MHz at the middle tap
     - 5
     - 4
     - 12
   * - Band 0, 2, 13 and 15 at the middle tap (MHz)
     - 1110, 1047, 776, 744
     - 1094, 1023, 742, 707
     - 1287, 1224, 930, 896
   * - Largest band step
     - 3.53%
     - 3.71%
     - 3.55%
   * - Locked vctrl in that band
     - 0.861 V
     - 0.799 V
     - 0.915 V
   * - Gain in that band
     - 279 MHz/V
     - 196 MHz/V
     - 303 MHz/V
   * - VCO power in that band
     - 2.10 mW
     - 1.96 mW
     - 2.36 mW

At the four crossings (slow and cold, fast and hot at 1.71 V, and each process against the
opposite resistor and capacitor corner) the VCO alone misses the band row, because the bias
block gives 6.5 to 18.4 µA on ib_vco there against 10.0 to 11.1 µA at the signed-off corners.
This stands in signoff/pending.

The floor current of the ring reaches the tails through an RC filter (0.9 MΩ of res_high_po and
3.7 pF of MIM, corner 49 kHz at typical), which takes the bias block's noise out of the ring.
The VCO's phase noise at 1 MHz, from elmwood/blocknoise.py (impulse sensitivity from 20 charge
kicks in one transient, .noise at 12 bias points of the cycle, and the tail current noise times
the measured df/dI), is an estimate from device noise and simulated sensitivities:

.. list-table::
   :header-rows: 1

   * - L(1 MHz), dBc/Hz
     - Typical (band 5, 0.861 V)
     - Slow (band 4, 0.799 V)
   * - Without the floor filter
     - −67.9 (ring devices −92.9, tail current −67.9)
     - −69.0 (ring devices −93.8, tail current −69.0)
   * - With the floor filter
     - −74.5 (ring devices −92.9, tail current −74.5)
     - −76.9 (ring devices −93.8, tail current −77.0)

What remains is mostly flicker in the vbn diode and the replica tail, whose sizes set the
tuning. Nine times the gate area on the devices that set vbn gave −82.1 dBc/Hz at 1 MHz at slow
(block bench), but the long diode stopped tracking the stage tails, and 960 MHz moved from band 12
to band 5 at fast and from band 5 to band 3 at typical, so it was not kept
(doc/failures/vco-tail_reference_area.md). Above about 3 MHz the white noise of the diode and the
tails sets the spectrum, and area does not lower it.

Bench benches/blocks/cml2cmos_clock.sp, first loop's figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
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

Tile divider
------------

The tile ring is tuned by a DAC of a 240-unit base, 4 binary LSBs and 15 thermometer segments of
16 units (dac[7:4] decoded in each segment's switches), and range[1:0] scales the whole DAC by
switching the sum diode between 15, 11, 8 and 6 fingers against 16 in each tail. The window is
the AND of comparator copies of I and Q. A short across I only advances this ring, so the
locking range lies above the free-running frequency, and calibration centres each code in the
range it measures (divider bench).

Free-running range ends, injection off (benches/blocks/tile_free.sp with the 45-degree window of
an earlier cut, whose comparators loaded the ring alike; the divider bench prints the final
design's lowest and highest codes):

.. list-table::
   :header-rows: 1

   * - MHz, code 0 to 255
     - Range 0
     - Range 1
     - Range 2
     - Range 3
   * - Typical
     - 339–519
     - 407–620
     - 491–740
     - 579–861
   * - Slow
     - 312–482
     - 377–573
     - 455–674
     - 536–753
   * - Fast
     - 417–625
     - 497–743
     - 593–885
     - 696–1030

Every target lies at least 64 codes from either end of one range, and every step near a target
is at most 1.17 MHz per code. The DAC steps at codes 15/16, 127/128 and 239/240 were 0.16 to
0.51 µA and all positive at the slow corner over six mismatch seeds (benches/blocks/tile_dac.sp,
range 3). At slow, 1.71 V and 125 °C the I common mode is 1.10 V at range 3 code 255 and the
switch overdrive 0.75 V (benches/blocks/tile_switch.sp); at −40 °C the common mode falls to
1.03 V at that code, below the plan's 1.1 V, with 0.49 V of overdrive.

The tail gates sit behind a 2 kΩ poly resistor and a 2.5 pF MIM capacitor, so that a code or
range change ramps the tail current over about 5 ns. With a step in place of the ramp the ring ran
near 900 MHz for 3 ns after every change to 4/3 and cut a 486 ps pulse. With the ramp the
narrowest pulse through the twelve ratio changes at slow is 636 ps against the 556 ps limit
(`make runt`, run runt2, schematic).

Tile buffer
-----------

Each channel is a mirror-loaded amplifier with a 60 µA tail from ib_tbuf and two inverters, with a
duty loop around the amplifier: RC averages of the two inverter outputs drive a second input pair
that cancels the amplifier's offset and the inverters' skew. Bench
benches/blocks/tile_buffer_duty.sp drives it with a 0.5 V differential sine on a 1.25 V common
mode through 1 kΩ, so that the ring's own mismatch does not enter.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Duty per cycle, nominal devices, 480 to 720 MHz
     - 49.74–50.14%
     - 49.87–50.33%
     - 49.75–50.12%
   * - Duty per cycle under mismatch, 16 seeds, 480 to 720 MHz
     -
     - 49.04–51.24%
     -
   * - Power, both channels, 720 MHz
     - 0.68 mW
     - 0.61 mW
     - 0.76 mW
   * - Input capacitance per ring node, 720 MHz
     - 7.3 fF
     - 7.0 fF
     -

At slow and −40 °C with nominal devices clk_i reaches 48.46%, just outside ±1.5%, because the
NAND and driver sit outside the duty loop. The duty loop settles within the 100 ns lead-in of
every run; its settling after a ratio change was not measured.
