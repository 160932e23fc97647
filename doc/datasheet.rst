elmwood-gate datasheet
======================

Every figure below names the bench that made it and says where it comes from. Block figures
come from transistor schematics (sky130_fd_pr devices with junction areas and estimated wire
loads) simulated in ngspice 45, with block benches run by ``benches/blocks/run DECK CORNER``.
Loop dynamics, cold start, ratio change and jitter come from the phase-domain model in
elmwood/model/, fed by the model bench at the same corner. The logic's figures come from the
logic bench, which runs the SystemVerilog logic on Icarus around that model at the slow corner's
parameters. No block is drawn yet, so no figure comes from an extracted layout. The corners are
typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high) and fast (ff,
1.89 V, −40 °C, resistors and capacitors low). Random jitter and phase noise are estimates from
device noise and simulated sensitivities, because ngspice has no periodic noise analysis.

Closed loop
-----------

The figures of the model, loop and divider benches at each corner are in the results table of
the README, each with the run that made it.

Loop across the range
~~~~~~~~~~~~~~~~~~~~~

GAIN picks cp_code once, at start-up, so the loop gain at that code must hold while the die
later moves anywhere in −40 to 125 °C. The pump and the filter's preset taps therefore share the
bias block's ring current, the same current that sets the VCO floor. Because that current is a
gate-source voltage over res_high_po, the taps' I_g·R_g no longer follows the resistor corner,
and Icp·R follows only the gate-source voltage. The loop gain at a fixed code still rises with
temperature, because the VCO's gain at a fixed band rises by up to about 1.35 times from −40 to
125 °C while the pump current falls about 18%. The model bench prints the phase margin and
bandwidth at the corner's band and cp_code with the pump, the filter and the ring at the other
end of the temperature range (rows margin_after_temperature, bandwidth_after_temperature_low and
bandwidth_after_temperature_high, both ends at typical).

The range bench (benches/pll.py range) runs BAND, GAIN, the margins and the band's control
voltage at both temperature ends at one point of the range. Its rows hold every corner at 1.71 and
1.89 V and at −40 and 125 °C in CI. `make range` runs it at all 28 points, each process with its
own and the opposite resistors and capacitors, and writes the table below (schematic, model for
the margins, run range_rc):

.. include:: range.rst

Over the whole range GAIN picks codes 1 to 5, so a code is to spare at either end, and the
bandwidth after a change to the other temperature end stays between 1.10 and 1.75 MHz with at
least 59.8° of margin wherever the band still locks there. The band that BAND picks does not hold
960 MHz over the whole temperature range at 11 of the 28 points. At the corners' own passives
this happens at ss, 1.89 V, 125 °C, where band 8 needs 0.502 V at −40 °C. With the opposite
passives the band needs as little as 0.364 V (ss with low passives, 1.71 V, band 15 chosen at
−40 °C) or as much as 1.309 V (the same process and supply, band 18 chosen at 125 °C) at the
other end. At five points 960 MHz leaves the band's measured span there, so no margin is given.
The slow tracking path of the VCO floor that keeps vctrl near the middle of its window once the
loop has locked is not built yet (signoff/pending, tracking).

Bias
----

The bias block holds two references. A constant-gm core (a beta multiplier on res_high_po with a
start-up leg) gives 10 µA outputs for the CML buffer and the tile buffers, and a share of the
tile's 40 µA reference (Tile divider, below). Its current
rises about 0.3 %/K, which held the rings' frequencies only at the three signed-off corners, where
the rise cancels the devices' own change of speed (design review, C1).

The VCO floor, the charge pump (ib_cp) and the filter taps (ib_flt) take a ring current instead. It
is the gate-source voltage of a wide nfet_01v8 in weak inversion held across 62 kΩ of res_high_po
by an lvt follower and a 1:1 lvt PMOS mirror, so it falls about 0.11 %/K and holds the ring's
frequency at a fixed band and vctrl. The gate-source voltage was chosen over a junction voltage
because it needs no bipolar device and fits the 1.71 V supply beside a PMOS diode. The cell has a
second state with no current, so an NMOS copy of the core's current holds a kick PMOS on until the
cell's own copy lifts its gate. A 4 pF MIM capacitor on the reference device's drain keeps the loop
stable (doc/failures/bias-ring_*.md). The tile's DAC reference gets a further copy when the tile
moves to it.

The VCO floor mirrors the reference device itself. The pump and the taps take the ring current
through a second diode, fed by a PMOS of 15/16 the size of the loop's mirror, so that the Vgs
loop's node carries only the VCO floor's mirror. With the pump's and the taps' two gates on that
node as well, the loop rang at about 8 MHz after start-up and at fast settled only after about
5 µs (run bias_startup_long_fast, the start-up deck run to 10 µs, schematic). On the second diode
the ring current at fast is within about 2 nA of its settled value at 3 µs (run
bias_startup_long_rc15_fast, schematic). What remains alternates from one 2 ns time step to the
next, which is the trapezoidal integration's own ringing, and the mean of two steps holds within
0.01 nA from 2.5 µs on (run bias_startup_wave_rc_fast, schematic). ib_cp and ib_flt differ from
the ring current by −1.9% (ff, 125 °C, 1.89 V, run btemp_rc_fast) to +3.1% (ss, −40 °C, 1.71 V,
run btemp_rc_slow_cold), so they fall about 0.13 %/K.

The pump and the taps moved to the ring current because GAIN picks cp_code once at start-up. On
the core the loop gain at that code rose about 1.9 times from −40 to 125 °C. The taps' offset
I_g·R_g is, within the second diode's error, twice the reference device's gate-source voltage
times R_g over the 62 kΩ resistor, both res_high_po, so it follows that device and no longer the
resistor corner.

Benches benches/blocks/bias_startup.sp (1 µs supply ramp, each output terminated in a
diode-connected PMOS, read at 3 µs), bias_supply.sp and bias_temperature.sp, runs
bias_startup_rc_CORNER, bias_supply_rc_CORNER and btemp_rc_CORNER, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, −40 °C
     - Fast, 125 °C, 1.71 V
   * - Core outputs at 3 µs
     - 10.00 µA
     - 10.82 µA
     - 9.74 µA
     - 6.78 µA
     - 15.53 µA
   * - Ring current (ib_vco) at 3 µs
     - 9.14 µA
     - 7.25 µA
     - 11.16 µA
     - 8.72 µA
     - 8.94 µA
   * - Pump reference (ib_cp) at 3 µs
     - 9.15 µA
     - 7.17 µA
     - 11.29 µA
     - 8.99 µA
     - 8.78 µA
   * - Tap reference (ib_flt) at 3 µs
     - 9.15 µA
     - 7.17 µA
     - 11.29 µA
     - 8.99 µA
     - 8.78 µA
   * - Ring current swing from 2.5 to 3 µs
     - 0.02 nA
     - 0.01 nA
     - 7.6 nA
     - 0.11 nA
     - 0.01 nA
   * - Core outputs at 90%
     - 0.82 µs
     - 0.86 µs
     - 0.80 µs
     - 0.90 µs
     - 0.90 µs
   * - Ring current at 90%
     - 1.38 µs
     - 1.59 µs
     - 1.23 µs
     - 1.61 µs
     - 1.28 µs
   * - ib_cp and ib_flt at 90%
     - 1.30 µs
     - 1.46 µs
     - 1.17 µs
     - 1.51 µs
     - 1.21 µs
   * - Core change from −40 to 125 °C
     - +0.30 %/K
     - +0.29 %/K
     - +0.31 %/K
     - +0.29 %/K
     - +0.31 %/K
   * - Ring current change from −40 to 125 °C
     - −0.115 %/K
     - −0.108 %/K
     - −0.119 %/K
     - −0.108 %/K
     - −0.112 %/K
   * - ib_cp and ib_flt change from −40 to 125 °C
     - −0.136 %/K
     - −0.132 %/K
     - −0.137 %/K
     - −0.132 %/K
     - −0.132 %/K
   * - ib_cp at −40 and 125 °C
     - 9.94, 7.88 µA
     - 8.99, 7.17 µA
     - 11.29, 8.95 µA
     - 8.99, 7.17 µA
     - 11.00, 8.78 µA
   * - Ring current change from 1.71 to 1.89 V
     - +2.6%
     - +2.2%
     - +3.2%
     - +3.5%
     - +2.0%
   * - ib_cp and ib_flt change from 1.71 to 1.89 V
     - +2.3%
     - +2.0%
     - +2.7%
     - +2.9%
     - +1.9%
   * - Power, six outputs included
     - 0.194 mW
     - 0.170 mW
     - 0.226 mW
     - 0.155 mW
     - 0.230 mW

With each process against the opposite resistor and capacitor corner (runs
bias_startup_rc_slow_passives_low and bias_startup_rc_fast_passives_high) the ring current is
9.97 and 8.21 µA, ib_cp and ib_flt are 9.84 and 8.36 µA, and all reach 90% within 1.44 µs. The
temperature sweep gives the slow corner's process and supply at every temperature, so its slow
and slow-at-−40 °C columns are the same run. bias_temperature.sp also sweeps the temperature at
1.71 and 1.89 V. Over ss and ff, each with both passive corners, at both supplies and both ends of
the temperature range, ib_cp runs from 6.40 µA (ff, high passives, 125 °C, 1.71 V, run
btemp_rc_fast_passives_high) to 12.51 µA (ss, low passives, −40 °C, 1.89 V, run
btemp_rc_slow_passives_low), and is 12.15 µA at that point at 1.71 V. The resistor corner moves it
more than the process does.

The swing from 2.5 to 3 µs at fast is the step-to-step alternation described above, and the ring
current settles there at 11.16 µA (run bias_startup_long_rc15_fast). The sequencer's BIAS state
lasts 1248 reference cycles (26 µs), so the pump and the taps see a settled current.

Charge pump and loop filter
---------------------------

Benches benches/blocks/charge_pump_currents.sp and charge_pump_charge.sp run the pump on the bias
block's ib_cp (runs cp_rc_CORNER and cpq_rc_CORNER), and loop_filter_preset.sp and
loop_filter_leakage.sp run the filter on its ib_flt (runs lf_preset_rc_CORNER and
lf_leak_rc_CORNER). Every figure below comes from these schematic runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, −40 °C
     - Fast, 125 °C, 1.71 V
   * - ib_cp into the pump
     - 9.31 µA
     - 7.29 µA
     - 11.51 µA
     - 9.18 µA
     - 8.93 µA
   * - Pump current at codes 0, 4 and 7 (vctrl 0.85 V)
     - 59.6, 94.1, 131.3 µA
     - 46.9, 73.9, 103.2 µA
     - 73.5, 116.0, 161.9 µA
     - 58.5, 92.3, 128.9 µA
     - 57.4, 90.2, 125.6 µA
   * - Worst up/down mismatch, vctrl 0.60 to 1.10 V, codes 0, 4 and 7
     - 0.13%
     - 0.12%
     - 0.14%
     - 0.09%
     - 1.44%
   * - The same with 6.4 or 12.8 µA at 1.71 or 1.89 V (runs cp_ends_CORNER)
     - 0.18%
     - 0.26%
     - 0.22%
     - 0.16%
     - 2.40%
   * - Least Vds − Vdsat of the up sources and cascodes, codes 0 to 7
     - 128 mV
     - 100 mV
     - 117 mV
     - 97 mV
     - 84 mV
   * - Least Vds − Vdsat of the down sources and cascodes, codes 0 to 7
     - 119 mV
     - 127 mV
     - 110 mV
     - 110 mV
     - 122 mV
   * - Net charge per reference cycle at zero phase error, code 4
     - −1.10 fC
     - −1.22 fC
     - −0.98 fC
     - −0.50 fC
     - −0.82 fC
   * - Pump power, both switches off, code 4
     - 0.288 mW
     - 0.215 mW
     - 0.373 mW
     - 0.268 mW
     - 0.264 mW
   * - ib_flt into the filter
     - 9.32 µA
     - 7.29 µA
     - 11.52 µA
     - 9.18 µA
     - 8.93 µA
   * - Preset taps low, middle, high
     - 0.699, 0.845, 0.991 V
     - 0.672, 0.806, 0.939 V
     - 0.730, 0.885, 1.040 V
     - 0.654, 0.803, 0.956 V
     - 0.672, 0.804, 0.935 V
   * - Middle tap less low tap
     - 146 mV
     - 134 mV
     - 155 mV
     - 150 mV
     - 133 mV
   * - Leakage into vctrl with every preset off, vctrl 0.85 V
     - −0.4 pA
     - −1.15 nA
     - −0.6 pA
     - −0.03 pA
     - −22.0 nA
   * - Filter R, total C, C2 (AC sweep)
     - 8.79 kΩ, 67.6 pF, 2.62 pF
     - 10.52 kΩ, 75.9 pF, 2.94 pF
     - 7.35 kΩ, 59.8 pF, 2.32 pF
     - 9.65 kΩ, 75.9 pF, 2.94 pF
     - 8.01 kΩ, 59.8 pF, 2.32 pF

The mismatch and the margins are read at eleven points from 0.60 to 1.10 V. The up
cascodes' margin is least at 1.10 V and the down cascodes' at 0.60 V.

The pump decodes cp_code[2:0] into seven thermometer segments on its base, so it has eight
levels. Its base is 6.4 times ib_cp, so code 0 gives 59.6 µA on the 9.31 µA ib_cp at typical,
and the codes follow 59.5·1.12^code µA, the unit on which the GAIN rule is computed, within 0.7%.
At typical with vctrl at 0.85 V (run cp_rc_typical):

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
     - 59.6
     - 67.1
     - 74.5
     - 83.8
     - 94.1
     - 105.2
     - 117.3
     - 131.3

ib_cp spans 6.40 to 12.51 µA over the range on the bias benches' diode loads (Bias), and the
pump's own input takes 1.6 to 2.2% more than those loads at the seven corners (runs cp_rc_CORNER
against bias_startup_rc_CORNER). charge_pump_currents.sp also runs the pump from a bench source at
6.4 and 12.8 µA, each at 1.71 and 1.89 V, with the corner's devices and temperature (runs
cp_ends_CORNER). The range's low end, about 6.5 µA at the pump, and its high end, with ss, low
passives and −40 °C, about 12.4 µA at the pump at 1.71 V and 12.8 µA at 1.89 V, lie inside those
sources. The pump has no resistor, so the nearest run to the high end is cp_ends_slow_cold. There
code 6 gives 161 µA at 12.8 µA and 1.71 V, and with vctrl at 1.10 V the up sources keep 105 mV and
their cascodes 118 mV over Vdsat, with a mismatch of 0.08%. At 125 °C the
range gives ss at 1.71 V at most 10.01 µA (run cp_rc_slow_passives_low), where the up cascodes
keep 31 mV at code 6 and 16 mV at code 7 (127 and 142 µA). The bench source's 12.8 µA at ss and
125 °C, which the range does not reach, takes them out of saturation from code 4 up (run
cp_ends_slow). With each process against the opposite passives the mismatch is at most 0.13% (run
cp_rc_slow_passives_low) and 0.18% (run cp_rc_fast_passives_high), and the net charge at code 4
is −1.59 and −0.85 fC (runs cpq_rc_slow_passives_low and cpq_rc_fast_passives_high).

At ff and 125 °C the pump misses the plan's 1%. The down current falls short of the up current by
about 0.6 µA at code 0, 1.3 µA at code 4 and 1.7 µA at code 7 at 0.60 V, and by about half that at
1.10 V, whatever the reference (run cp_rc_fast_hot). On the crossing's own 8.93 µA the mismatch
is 1.10 to 1.44% at 0.60 V and exceeds 1% below about 0.90 V at code 4. With high passives the
range takes ib_cp down to about 6.5 µA there. At 6.4 µA the mismatch is 1.7 to 2.4% at 0.60 V
and still 0.9 to 1.4% at 1.10 V (run cp_ends_fast_hot). This is not repaired yet
(signoff/pending, crossings).

The filter's legs carry twice ib_flt, 18.6 µA at typical, through each 7.9 kΩ R_g. The taps'
offset falls with the reference device's gate-source voltage, from 150 to 155 mV at −40 °C to 133
to 137 mV at 125 °C, and the resistor corner moves it by 3.2 mV at most (133.9 mV at slow and
137.1 mV at slow with low passives). The low tap stays inside the 0.60 to 1.10 V control window at
every point. It is lowest at slow and −40 °C, at 0.654 V, and the high tap is highest at fast with
high passives, at 1.041 V. With each process against the opposite passives the taps are 0.667,
0.804 and 0.942 V (run lf_preset_rc_slow_passives_low) and 0.734, 0.888 and 1.041 V (run
lf_preset_rc_fast_passives_high). At ff and 125 °C the leakage at vctrl with every preset off
is −22.0 nA (run lf_leak_rc_fast_hot, design review, C12).

VCO and CML-to-CMOS buffer
--------------------------

The ring's tail current is a floor, mirrored about seven times from the bias block's ring current
through a 49 kHz RC filter, plus a V-to-I share that tunes it. The ring current holds the ring's
frequency over temperature at a fixed band and vctrl. It cannot hold it over process, because
it follows the resistor corner, so the bands cover the process, supply and passive spread:
32 bands (band[4:0]) of one 4.7 fF MIM unit per ring node, switched in binary. Finer bands with
more control authority were chosen over a tracking loop that steps a floor trim in the logic,
because the band and gain alone hold the lock over the whole temperature range at every corner
(below), with no comparator on vctrl, no trim DAC and no time error on clk960 from trim steps.
Each open switch's node is held at vdd by a weak PMOS, so that the ring settles within 20 ns of
its start (doc/failures/vco-band_node_settling.md).

Bench benches/blocks/vco_tuning.sp (every band at the middle tap, 0.47·vdd, biased by the bias
block and loaded by the real CML-to-CMOS buffer, the feedback divider and 115 fF), runs
blk_vco_tuning_CORNER, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, −40 °C
     - Fast, 125 °C, 1.71 V
   * - Band nearest 960 MHz at the middle tap
     - 13
     - 6
     - 25
     - 6
     - 23
   * - Band 0, 4 and 27 at the middle tap (MHz)
     - 1577, 1353, 599
     - 1224, 1035, 438
     - 2169, 1910, 916
     - 1275, 1040, below 400
     - 1805, 1607, 866
   * - Largest step between neighbouring bands
     - 5.80%
     - 6.65%
     - 4.56%
     - 6.49%
     - 5.46%
   * - Locked vctrl in that band
     - 0.838 V
     - 0.805 V
     - 0.845 V
     - 0.860 V
     - 0.814 V
   * - Gain in that band
     - 304 MHz/V
     - 323 MHz/V
     - 288 MHz/V
     - 239 MHz/V
     - 334 MHz/V
   * - VCO power in that band
     - 3.33 mW
     - 2.49 mW
     - 4.43 mW
     - 2.78 mW
     - 3.18 mW

With each process against the opposite passives, 960 MHz lies in band 18 (slow process, low
passives) and band 12 (fast process, high passives). The largest step lies between the lowest
bands, which hold the least capacitance. It exceeds the 5% of the plan at every corner but
fast, and in the band that BAND picks the step is 4.2% at typical and 5.4% at slow and −40 °C
(the band bench that the range bench replaced, runs band2). The step stands in signoff/pending (band_step). The VCO takes
2.5 to 4.4 mW, over the plan's 2.1 mW, because the larger band array needs more tail current.

At each corner's own process, supply and passives the band chosen at any temperature holds
960 MHz over the whole range. For each corner's process and supply, BAND was run at −40, 27 and
125 °C and the chosen band was then run at −40 and 125 °C for 960 MHz and for 960 MHz moved half
a band step either way (VCO, CML buffer and feedback divider, runs v10, outside CI, on the
constant-gm pump, which does not enter these figures; the model bench's rows vctrl_temp_min and
vctrl_temp_max do the same in CI). At the other points of the range the band does not always
hold, as the loop across the range above shows.

.. list-table::
   :header-rows: 1

   * - Process and supply, BAND at
     - Band
     - vctrl at −40 °C
     - vctrl at 125 °C
   * - Typical, −40 °C
     - 13
     - 0.721 to 0.889 V
     - 0.779 to 0.916 V
   * - Typical, 27 °C
     - 13
     - 0.732 to 0.880 V
     - 0.787 to 0.908 V
   * - Typical, 125 °C
     - 13
     - 0.742 to 0.871 V
     - 0.795 to 0.901 V
   * - Slow, −40 °C
     - 6
     - 0.746 to 0.964 V
     - 0.720 to 0.881 V
   * - Slow, 27 °C
     - 6
     - 0.783 to 0.933 V
     - 0.745 to 0.857 V
   * - Slow, 125 °C
     - 6
     - 0.793 to 0.924 V
     - 0.752 to 0.850 V
   * - Fast, −40 °C
     - 25
     - 0.783 to 0.905 V
     - 0.794 to 0.899 V
   * - Fast, 27 °C
     - 25
     - 0.793 to 0.896 V
     - 0.802 to 0.891 V
   * - Fast, 125 °C
     - 26
     - 0.919 to 1.005 V
     - 0.883 to 0.959 V
   * - Fast at 1.71 V, 125 °C
     - 23
     - 0.801 to 0.938 V
     - 0.757 to 0.870 V

Every value lies inside the 0.60 to 1.10 V window. At fast and 125 °C 960 MHz falls in band 26,
one band from the row's limit of 27.

The tails sit in saturation. benches/blocks/vco_tail.sp reads stage 1's tail at the moment its
inputs cross, in bands 0, 8, 16 and 31 at 0.60 and 1.10 V (runs tail2_CORNER). The tail's
drain-source voltage exceeds its Vdsat by at least 107 mV at typical, 88 mV at slow, 147 mV at
fast and 138 mV at fast, 125 °C, 1.71 V. At slow and −40 °C the margin is 42 to 67 mV in band 0,
7 to 24 mV in band 8 and −15 to 5 mV in band 31, so bands above about 16 leave saturation at
the top of the window there. BAND picks band 6 at that crossing. Wider tails gave more margin but
slowed the ring at fast and moved 960 MHz to band 27 and 28 (runs v11 and v12, outside CI).

The VCO's phase noise at 1 MHz at slow, from elmwood/blocknoise.py in the model bench (run
model2, impulse sensitivity from 20 charge kicks in one transient, .noise at 12 bias points of
the cycle, and the tail current noise times the measured df/dI), is −77.4 dBc/Hz: ring devices
−94.9 and tail current −77.5 dBc/Hz. This is an estimate from device noise and simulated
sensitivities. The vbn diode and the tails have eight times the gate area of the sixteen-band
VCO, and the phase noise is the same as before (−77.3 dBc/Hz). A .noise run at the DC
balanced point (slow, band 6, 0.80 V, run vnoise) gives 91% of the noise on vbn at 1 MHz from
the vbn diode itself, 73% of it flicker, and 5% from the floor mirror. Now that the tails are in
saturation, a tail split into a filtered floor part and a tuned part, which failed with tails in
triode (doc/failures/vco-split_tail_noise.md), can move the diode's noise out of the ring.

At the two crossings the PLL's blocks, measured on transistors, give a loop that the model
starts and locks: at slow and −40 °C band 6, cp_code 7, 1.19 MHz and 63.2° of phase margin,
locked at 0.860 V, and at fast, 125 °C and 1.71 V band 23, cp_code 0, 1.50 MHz and 61.9°, locked
at 0.814 V (runs coldx, model cold start from the middle tap). At fast, 125 °C and 1.71 V the
pump's mismatch at code 0 on its own ib_cp is 0.85% at 0.80 V and 0.79% at 0.85 V (run
cp_rc_fast_hot, schematic). The whole-loop bench does not run at the crossings yet, because the
tile, still on the constant-gm core, does not cover them: at slow and −40 °C range 3 does not reach
576 MHz, and at fast, 125 °C and 1.71 V code 0 of range 0 free-runs at 738 MHz (runs loopx).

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

The tile ring is tuned by a DAC whose reference takes 78% of four copies of the bias block's ring
current and 22% of four copies of its constant-gm core current, about 40 µA: a 38-unit reference
diode whose gate reaches the units through about 3.7 MΩ of xhigh_po, written as the 20 straight
segments of 25 µm that the layout draws. The filter has no capacitor of its own. Its capacitance
is the units' gates, about 70 pF (375 units of 32 µm²), which puts its corner under 1 kHz. A switch across the resistor, which the logic's settle output closes
outside CAL and RUN, settles the gate in about a microsecond. A 120-unit
base, 4 binary LSBs and 15 thermometer segments of 16 units are cascoded (lvt, w=8 l=1, gate at
ib) and steered into the sum or into vss, so a code change moves no unit drain. range[1:0]
switches the sum diode between 80, 52, 36 and 24 fingers against 32 in each tail, a gain of 0.40
to 1.33 into each tail; the ranges keep the ratios of the earlier 20, 13, 9 and 6 fingers, which
carried a quarter of the current at a gain of 1.6 to 5.33. The tail current follows the sum
diode's relative noise, which falls with its gate area, so four times the diode area halves the
sum path's share of the jitter (doc/failures/tile_divider-sum_path_noise.md). The window is
the AND of comparator copies of I and Q. A short across I only advances this ring, so the
locking range lies above the free-running frequency, and calibration centres each code in the
range it measures (divider bench).

The core share sets the tile's drift after calibration. On the ring current alone a calibrated
4/3 code at typical drifted 0.64 MHz/K and held lock over only 3.76 °C (run div_typ). The ring's
own drift at a fixed current follows its tail current, because the lvt diode load's swing is its
threshold plus an overdrive, so low codes speed up when hot and high codes slow down. No single
coefficient of the reference holds every target, and 22% balances 720 MHz at typical against
576 MHz at slow (doc/failures/tile_divider-temperature_hold.md).

Divider bench on the tile before the sum path's change, schematic (runs dac_slow, dac_typ and
dac_fast), each ratio at its calibrated code. The change keeps every range's tail current, and
its own figures at the three corners (sign-off run ci5) are in the README's results; there the 5/3
code at slow holds 4.82 °C and the DAC's worst error 20 ns after a change is 0.109 code:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Lowest and highest free-running frequency, MHz
     - 200.8, 1096.6
     - 182.5, 853.5
     - 224.1, 1406.2
   * - Range and code, 4/3, 3/2, 5/3, 2
     - 2/159, 2/116, 1/174, 1/107
     - 3/128, 3/84, 2/140, 1/164
     - 2/93, 1/145, 1/112, 0/155
   * - Locking range, MHz, 4/3, 3/2, 5/3, 2
     - 5.06, 4.46, 5.50, 18.77
     - 5.97, 7.95, 3.66, 6.63
     - 9.27, 13.18, 11.09, 39.99
   * - Centre above the free-running frequency at 5/3, MHz (limit ±4)
     - 2.48
     - 2.28
     - 5.29
   * - Temperature held, worst ratio, °C (limit 10)
     - 10.10 (4/3)
     - 6.31 (5/3)
     - 19.41 (5/3)
   * - DAC error 20 ns and 50 µs after the twelve ratio changes, code
     - 0.012, 0.009
     - 0.123, 0.005
     - 0.003, 0.003
   * - DAC start from the gate at vdd to 0.25 code, µs
     - 4.09
     - 7.89
     - 2.77

The hold is read from each code's free-running frequency at the corner's temperature and 20 °C
either side, against the locking range it measured. At slow the 5/3 code runs at 569.68, 573.29
and 580.41 MHz at 105, 125 and 145 °C against a 3.66 MHz range, so the row is unmet there and
stands in signoff/pending. The 5/3 centre at fast is unmet as well (centre_shift_5_3 in
signoff/pending).

The span bench gives each target's code and the codes spare beyond its worst 8% mismatch shift
to the nearer end of the range that calibration picks (schematic): 45.9, 53.6 and 58.0 codes at
typical, slow and fast (runs span2_typical, span2_slow and span2_fast), 54.6 at slow and −40 °C,
and 24.4 at fast, 125 °C, 1.71 V, where 480 MHz falls at range 0 code 45.0, against 24. Range 0
code 0 and range 3 code 255 start at every one of these points. Under mismatch at fast, 16
samples, 480 MHz falls at code 85.3 or higher of its range and range 0 code 0 starts in every
sample (run span_low2).

The tail gates sit on the sum diode itself. Its 24 fingers in range 3 would settle the sum in
under a nanosecond, so a 3.4 pF MIM on the sum, beside about 1.3 pF of tail, comparator and
cascode drain capacitance, keeps a code or range change ramped: sized from the diode's
transconductance, about four times that of the earlier six fingers, which ramped a change over
about 2.5 ns at slow in range 3 alone, it gives about 2.3 ns there (estimate). With a step in place of the ramp the ring ran near 900 MHz for 3 ns after every change
to 4/3 and cut a 486 ps pulse. Each switched sum finger keeps its drain switch, and a gate switch
holds an idle finger's gate at vss, so that no idle channel loads the sum. A 250 Ω resistor and
0.2 pF between the diode and the tail gates had slowed a change into range 3 to about 4 ns and
left it 0.863 code out 20 ns later at slow (run div2_slow, doc/failures/tile_dac-range_step.md).
Before the sum path's change, schematic, the worst DAC error 20 ns after the twelve ratio changes was 0.123,
0.012 and 0.003 code at slow, typical and fast (runs dac_slow, dac_typ and dac_fast), and at most
0.009 code at 50 µs. The runt bench at slow gives a narrowest pulse of 669.9 ps against the 556 ps
limit, with every change inside its target's locking range over its last 50 ns (run
dac_runt_slow).

Lock across the range
~~~~~~~~~~~~~~~~~~~~~

The lock bench (benches/divider.py lock) calibrates every ratio at one point of the range and
runs each centred code at the nominal clock. Its rows hold both ends of the temperature range at
both supplies at every corner, and the slow and fast corners' own points are held by the divider
bench. A centred code that does not lock leaves the calibration window on the side that the tile
ran to, as CAL's own lock test would find it, and the centre of the codes that remain is run
(doc/failures/lock-centre_outside_window.md). The table below is its output at its ten points in
the sign-off run ci5 (schematic); the slow and fast corners' own points are the divider bench's
(README, Results). The temperature held is the change toward the inside of the range after which a
ratio's target leaves the locking range of its calibrated code, from a free-running run 20 °C
away.

.. include:: lock.rst

Every ratio locks at every one of the ten points with its centred code, at 1.56 codes or more (ss,
−40 °C, 1.89 V), and at the corners' own points at 2.18 codes or more (divider bench, run ci5).
The pulse shaper's three delay inverters are 0.25 µm long, so the pulse is 164 to 239 ps wide at
the ten points, a sixth to a quarter of the clk960 period, clear of a third, and its lowest peak is
at least 1.60 V (run ci5; doc/failures/tile_divider-pulse_near_third.md). At ss, 1.71 V, −40 °C
the window of the centred 5/3 code spans −33° to +59° of the falling I crossing, and the switch
is 0.32 V above its threshold for the pulse nearest the crossing (run wC_slow_-40_1.71).

A calibrated tile holds its lock over 10 °C toward the inside of the range at ff, −40 °C, 1.71 V
(14.3 °C, own row hold_temperature_fast_cold), at ss, 125 °C, 1.89 V (11.6 °C), and at the typical
and fast corners' own points (15.0 and 14.1 °C both ways, divider bench). Everywhere else it holds
less: 0.83 to 5.7 °C at typical at both ends, 1.36 and 3.12 °C at ss, −40 °C, 0.92 and 1.51 °C at
ff, 125 °C, and 4.82 °C at the slow corner's own point (run ci5). A tile in RUN therefore needs the
tracking loop that the plan's later work adds (signoff/pending, hold_across, hold_temperature and
tracking). The DAC's error 20 ns after a ratio change is at most 0.048 code at the ten points and
0.109 code at the slow corner's own point (run ci5); it was 0.362 code at ss, 1.71 V, −40 °C
before the sum path's change.

With each process against the opposite resistors and capacitors, run outside CI (schematic,
the same lock bench through the project's development header, runs q_slow_passives_low_-40, q_slow_passives_low_125, q_fast_passives_high_-40, q_fast_passives_high_125, q_typical_high and q_typical_low), every ratio locked at ss with low
passives at both ends (at least 2.05 codes), at ff with high passives at −40 °C (3.81 codes) and
at tt with high and with low passives at 27 °C (2.00 and 2.46 codes). At ff with high passives at
125 °C the centred 5/3 code did not lock: its beat run read 571.92 to 578.58 MHz at range 1 code
119, and the code's free-running frequency moves about 2.5 MHz/K there. These runs were made
before the filter resistor was written as segments, on the same devices.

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

Logic
-----

The logic (rtl/, top module elmwood_logic) runs the start-up sequence, the lock detector and the
tile calibration, and holds the APB registers. All registers, APB included, are clocked by the
48 MHz reference on clk. Reset is asserted asynchronously and released through a two-flop
synchronizer on the second rising edge of clk after rst_n rises. In reset the outputs are band 8,
cp_code 3, pfd_hold high, the middle tap, dac 128, tile_range 0, inj_str 0, and inj_en, out_en and
cal_en low.

.. list-table::
   :header-rows: 1

   * - Ports
     - Function
   * - clk, rst_n (in)
     - 48 MHz reference and active-low reset
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0] (in), prdata[31:0], pready, pslverr (out)
     - APB completer with no wait states (pready is tied high)
   * - fb (in), band[4:0], cp_code[2:0], pfd_hold, preset[2:0] (out)
     - Feedback to be counted, VCO band, pump code, PFD hold and one-hot filter tap (001 low,
       010 middle, 100 high)
   * - cal_clk (in), dac[7:0], tile_range[1:0], inj_str[1:0], inj_en, out_en, cal_en (out)
     - Tile clock divided by 8 to be counted, tile code, range and injection strength, and the
       injection, output and prescaler enables

After reset CTRL.enable is 0 and the sequencer waits in BIAS with pfd_hold high and the middle
tap applied. Write the inj_str you want into DAC0 to DAC3, then set CTRL.enable, and the sequence
runs to RUN with no further writes. Clearing enable or writing restart returns the sequencer to
BIAS from any state. STATUS.state reads the number beside each state. The times are those of the
cold start in the logic bench at the slow corner's parameters (run logic_tb, below).

.. list-table::
   :header-rows: 1

   * - State
     - Drives
     - Exit
     - Time
   * - BIAS (0)
     - pfd_hold high, middle tap
     - 1248 cycles after enable is set
     - 26.00 µs
   * - BAND (1)
     - pfd_hold high, middle tap, band under search from band 16
     - Seven counts, or six when the band found counts 512 or has no neighbour toward 512
     - 77.88 µs
   * - GAIN (2)
     - pfd_hold high, low tap, then high tap, then middle tap
     - Two counts and 128 cycles at the middle tap, FAIL on a bad difference
     - 93.58 µs
   * - CLOSE (3)
     - pfd_hold high, no tap
     - One cycle
     - 0.02 µs
   * - LOCK (4)
     - pfd_hold low, lock detector running
     - CAL on lock (RUN when STATUS.cal_done is set), BAND or FAIL after 16384 cycles
     - 21.85 µs
   * - CAL (5)
     - The tile from the calibrator, with out_en and cal_en high
     - RUN after the fourth ratio, BAND or FAIL on a loss of lock
     - 1325.73 µs
   * - RUN (6)
     - Code, range and inj_str of the active ratio, inj_en and out_en high unless its cal_fail
       is set
     - BAND on a loss of lock with auto_relock
     -
   * - FAIL (7)
     - pfd_hold high, middle tap, inj_en, out_en and cal_en low
     - Clearing enable or writing restart
     -

BAND counts the feedback over 512 cycles, 16 cycles after each band change. GAIN counts it over
2048 cycles, 128 cycles after each tap change. CAL counts cal_clk over 384 or 1536 cycles, 32
cycles after each code or range change. The enable of each count crosses into the counted clock's
domain through two flops, and the logic reads the tally once its echo has come back low through
two more flops after the window. A counted clock that never runs, or that stops during the window
so that the echo does not fall within 31 cycles, reads zero.

BAND searches band[4:0] from the MSB and keeps each bit whose count is above 512, because a
higher band runs slower. It then counts the band found and its neighbour toward 512 and keeps the
nearer, the band found on a tie. GAIN counts at the low and high taps and returns to the middle
tap for 128 cycles before CLOSE, so the loop starts from the tap at which BAND chose the band.
CLOSE releases the tap, and one cycle later pfd_hold falls as the new cp_code reaches the pump.
The cp_code comes from the count difference (high tap less low tap) by the table below, which
scripts/gain_table.py generates from the GAIN rule of the model. A difference of zero or less, or
of 8192 or more, sends the sequencer to FAIL.

.. list-table::
   :header-rows: 1

   * - Count difference
     - 212 or more
     - 189 to 211
     - 169 to 188
     - 151 to 168
     - 135 to 150
     - 121 to 134
     - 108 to 120
     - 1 to 107
   * - cp_code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7

The lock detector runs in LOCK, CAL and RUN and is cleared in the other states. It counts the
feedback over back-to-back windows of 256 cycles. Four windows in a row within one count of 256
set STATUS.locked, and while locked any window two or more counts off clears it and reports a
loss of lock. If LOCK sees no lock within 16384 cycles (341 µs), the sequencer retries BAND once
and then goes to FAIL. A loss of lock in CAL or RUN sets STATUS.lost_lock. In CAL the sequencer
goes to BAND when CTRL.auto_relock is set, and calibrates again after the relock, or to FAIL when
it is clear. In RUN with auto_relock it returns to BAND and, once locked, goes from LOCK straight
to RUN with the calibration kept. Without auto_relock RUN continues, and STATUS.locked stays low
until four good windows follow. STATUS.cal_done is set on entry to RUN and cleared only by restart
or reset. Clearing and setting enable therefore does not calibrate again, and you must write
restart for that.

CAL calibrates 4/3, 3/2, 5/3 and 2 in that order into DAC0 to DAC3. A 384-cycle count of cal_clk
equals the tile frequency in MHz. The targets are therefore 720, 640, 576 and 480 counts, and
four times that over 1536 cycles. With injection off the calibrator counts code 128 in each range
and keeps the range nearest the target (the lower one on a tie). It then searches dac[7:0] from
the MSB, keeping each bit whose count is below the target, and counts the code found and the next
code (254 and 255 when the search ends at 255) over 1536 cycles. The nearer of the two is the
free-running code (the lower on a tie). If the lower is code 0 and counts above the target, or the
upper is code 255 and counts below it, cal_fail is set at once.

Injection is then turned on at the inj_str in DACn. A code locks when two successive 384-cycle
counts equal the target. The search tries the free-running code, then codes ±2, ±4 and on to ±32
from it, then ±1, ±3 and on to ±31, and skips codes outside 0 to 255. From the first code that
locks, two binary searches find the lower and upper edges of the locking range, each bounded by
the nearest tested code that did not lock or, if there is none, by the end of the span. DACn.code
takes the middle of the two edges (rounded down), DACn.range the range, and WIDTH the number of
codes from edge to edge. If no code counts the target twice, cal_fail is set. A code that
free-runs or beats within 1 MHz of the target passes the same test, so a tile whose injection
locks at no code can be stored with cal_fail clear. With cal_fail set WIDTH reads 0 and DACn
holds the free-running code and its range. Calibration writes only the code and range and
leaves inj_str as you wrote it. out_en and cal_en are high while calibration runs, which puts the
RUN loads on the tile while it is counted.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Access
     - Reset
   * - CTRL (0x00)
     - [0] enable, [1] restart (reads 0), [2] auto_relock, [5:4] ratio (00 4/3, 01 3/2,
       10 5/3, 11 2)
     - RW, restart WO
     - 0x30
   * - STATUS (0x04)
     - [2:0] state, [4] locked, [5] lost_lock, [6] cal_done, [11:8] cal_fail (bit 8 for 4/3),
       [13:12] active ratio
     - RO, lost_lock W1C
     - 0x3000
   * - BAND (0x08)
     - [4:0] band found, [8] override enable, [16:12] override value
     - RW, band found RO
     - 0x10010
   * - CP (0x0C)
     - [2:0] cp_code found, [8] override enable, [14:12] override value
     - RW, cp_code found RO
     - 0x3003
   * - DAC0 to DAC3 (0x10 to 0x1C)
     - [7:0] code, [9:8] range, [11:10] inj_str, for 4/3, 3/2, 5/3 and 2
     - RW
     - 0x080
   * - COUNT (0x20)
     - [15:0] last calibration count
     - RO
     - 0
   * - ID (0x24)
     - [31:0] identification
     - RO
     - 0x454C4701
   * - WIDTH (0x28)
     - [7:0] 4/3, [15:8] 3/2, [23:16] 5/3, [31:24] 2
     - RO
     - 0

PSLVERR is asserted in the access phase, and nothing changes, for a read or write of an unmapped
or unaligned address (any but the eleven words from 0x00 to 0x28) and for a write to COUNT, ID or
WIDTH. Reads have no side effects, and an unmapped address reads 0. A CTRL write always applies
enable, restart and auto_relock. It refuses only a change of ratio to one whose cal_fail is set,
with PSLVERR and the ratio kept, unless the same write sets restart. Restart clears cal_fail and
runs the whole sequence again from BIAS, calibration included. A band override reaches band[4:0]
on the next cycle outside BAND, and a cp_code override reaches cp_code[2:0] on the next cycle in
any state.

The outputs dac, tile_range, inj_str, inj_en and out_en are registered from the register values
of the cycle in progress. A ratio change in RUN therefore reaches the tile on the clock edge that
completes the APB write, 20.8 ns after the access phase starts, and a DACn write to the active
ratio does the same. In RUN inj_en and out_en stay low while the active ratio's cal_fail is set.
Outside RUN and CAL they are low, and dac, tile_range and inj_str follow the DACn of the active
ratio.

Logic bench, run logic_tb (tb/run.py, outside sign-off), model of the slow corner from the model
and divider runs model2 and div1 of the 32-band VCO (schematic). These are figures of the logic around the model, not of transistors. The feedback
follows the band curve and the cycle-by-cycle lock run of the model. The tile is the Adler model
with the slow corner's measured shift and width of the locking range per ratio, and each code's
free-running frequency comes from a curve through the divider bench's measured points. Each case
compares the results of the logic with the model's rules on the same plant.

All 16 cases pass and reset_unknown_outputs is 0. The cold start reaches RUN 1545.1 µs of
simulated time after the enable write, with the state times in the table above. BAND chooses
band 6, GAIN chooses cp_code 1 from counts 1918 and 2189, and the model locks at vctrl 0.8015 V.
Calibration stores (code, range, width) of (185, 3, 13) at 4/3, (91, 3, 16) at 3/2, (121, 2, 4)
at 5/3 and (118, 1, 23) at 2. Each case also checks that pfd_hold was high whenever a preset was
applied and that out_en was high whenever cal_en was.

.. list-table::
   :header-rows: 1

   * - Case (design review finding)
     - What it checks
   * - cold_start_to_run
     - Band, cp_code and each ratio's code, range and width by the model's rules, locked vctrl
   * - ratio_steps
     - All twelve ratio changes in RUN, one write each, reach the tile in 20.8 ns (limit 21 ns) and lock
   * - bias_before_band (A2)
     - BIAS holds pfd_hold and the middle tap for 1248 cycles (26 µs, at least 25 µs) before the
       first BAND count
   * - band_register
     - BAND register reset value and overrides to bands 31, 0 and 21
   * - band_search_ends
     - 960 MHz exactly on band 0 and band 31, and half a step beyond each
   * - band_one_step_from_middle (DR1)
     - Band and locked vctrl with 960 MHz at bands 15 and 17 and halfway between 16 and 17 and 13
       and 14, where either band of a pair may be found when a count reads one edge more
   * - pfd_hold_with_presets (DR2)
     - pfd_hold high whenever a preset is applied, through a cold start and a relock
   * - gain_code_boundary (DR3, L6)
     - cp_code by the GAIN rule at tap count differences of 218, 217, 245 and 244, each counted
       exactly by the logic
   * - codes_straddling_target (DR4)
     - 5/3 codes at 573.1 and 576.1 MHz and a 1.5-code locking range, the nearer stored and locked
   * - target_outside_span (DR5)
     - Targets of 2 below code 0 and of 4/3 above code 255 set cal_fail, RUN at 2 with output off
   * - no_code_locks
     - 5/3 with no code that locks or counts the target (codes 3 MHz apart, the target midway) sets
       cal_fail with width 0, and a change to 5/3 is refused
   * - one_odd_code (S6)
     - A 1.6-code locking range that holds one odd code only, stored with width 1
   * - failed_ratio_from_reset (DR5)
     - Ratio 2, active from reset, fails, and RUN holds inj_en and out_en low
   * - restart_all_failed (R3)
     - A dead tile sets all four cal_fail bits, a refused ratio still writes auto_relock, restart
       recovers
   * - loss_of_lock
     - lost_lock set and W1C, relock to RUN without calibrating, RUN kept without auto_relock
   * - bus_errors
     - PSLVERR at 245 unmapped addresses and on writes to COUNT, ID and WIDTH, nothing changed
   * - Reset test
     - No output unknown in or after reset, from power-up and from each of the eight states
