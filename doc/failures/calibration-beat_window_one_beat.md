# Calibration: a beat window sized from a shift guess that was too large

The lock bench reads each ratio's locking range from a beat run whose window is sized for two
whole beats at the beat frequency it expects. For the first ratio the expected beat came from
the calibration's shift guess of 9 MHz, but at ss, 1.71 V, −40 °C the shifts are only 0.2 to
2 MHz. The 83 ns window then held 1.47 slipped cycles, about 1.3 beats, and read the 4/3 range
at range 3 code 109 as 711.40 to 715.07 MHz, 3.67 MHz or 2.74 codes (run l1_slow_m40_171,
schematic). A window of 133 ns at the same code and clock, 2.34 cycles, read 710.83 to
715.43 MHz, 4.60 MHz or 3.43 codes (run p_slow_-40_1.71). The short window missed the top and
bottom of a beat, because the swing's extremes last only a few cycles.

The first ratio's window now expects no shift (two beats at 15 MHz, 133 ns), and the later
ratios' windows use the shift that the first one measured.
