# tile_divider: a code step cut a 490 ps pulse after each change to 4/3

The first runt bench at slow, through the twelve ratio changes at the nominal centre codes, gave a narrowest pulse of 486 ps against the 556 ps row (run runt, figure taken from its waveform with the mended reader, measure-repeated_time.md). Every change into 4/3 cut pulses of 486 to 542 ps within 2 ns of the change, while the other changes kept their pulses within the old and new half periods. For about 3 ns after the step the ring ran near 900 MHz before it fell back to 720 MHz (runs rc/base, 3/2 to 4/3 and 2 to 4/3).

The DAC and range switches moved the tail current in a step, and the ring's swing takes a few cycles to follow. This ring runs faster at lower swing, so right after an upward step it overshoots. One injection pulse moves it by only 0.05 cycle, so the kick that the plan's review feared is the smaller part.

An RC between the sum diode and the tail gates (ideal 1 kohm with 5 pF, or 4 kohm with 1.25 pF) ramped the current over about 5 ns. The narrowest pulse over the same two changes into 4/3 rose to 631 ps, the 4/3 pattern's own narrowest pulse in lock (runs rc/rc1 and rc/rc4). The tile now has a 2 kohm poly resistor and a 2.5 pF MIM capacitor there, inside the 20 ns that the ratio change allows the DAC to settle.
