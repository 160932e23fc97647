# Ring current loop oscillated

With 0.5 pF on the reference device's drain (ry), the ring-current cell oscillated at typical, fast and slow with low passives: rx swung between 0 and 0.75 V after the supply ramp, and the VCO's floor current read between -2.8 and 3.7 uA at 3 us (benches/blocks/bias_startup.sp on the trial netlist, run su2_c0.5). The reference device runs in weak inversion at about 10 uA, so its transconductance is near 0.3 mS, and 0.5 pF put the loop's crossover near 90 MHz, above the pole at rx, where the follower drives about 1.5 pF of gate and the resistor.

The drain now carries 4 pF of MIM, and the follower is four times wider, which raises the rx pole. The cell settles without ringing at all seven corners and crossings (run su2, rx steady to 1 mV from 2.5 to 3 us).
