# Tile DAC: ranges scaled from the old diode missed the span at slow and at ff, 125 °C

**Seen.** The span bench, schematic, on the first cut of the low-gain sum mirror: tails, comparator
tails and sum diode on fingers of 4 µm by 0.8 µm, units at seven times the old current, and the
sum diode at 152, 91, 63 and 42 fingers (the old 20, 13, 9 and 6 times seven, range 0 raised 8%).
At slow, 480 MHz fell at range 0 code 200.7 and left 14.2 codes to spare (run span_slow). At the
fast process and 125 °C it fell at range 0 code 22.8 at 1.71 V and code 17.9 at 1.89 V, 5.8 and
1.3 codes to spare (run span_fast), where the old circuit kept 24.4 at 1.71 V. Every other point
met the row.

**Cause.** Two things. The gap from range 0 to range 1, 1.67 in current, was wider than the window
that a range keeps after 24 codes and the mismatch shift at both ends (about 1.87 in current,
with the calibration rule picking the range whose code 128 is nearest), so a target between the
two ranges lands near the top of range 0. And the tails on 0.8 µm fingers take more current at the
fast process and 125 °C, relative to the same diode current, than the old 0.4 µm tails did, so the
tile ran faster there at the same code and the ratios measured on the old mirror no longer placed
the ranges.

**Fix.** The sum diode is now 190, 123, 85 and 56 fingers, steps of 1.45 to 1.54, which moves every
range down and leaves 720 MHz at slow in range 3 near code 114. The same bench then meets the row
at every point (runs span2_slow and span2_fast): 48.8 codes at slow, 55.0 and 34.8 at −40 °C and
1.71 and 1.89 V, 29.6 at fast, 37.2 and 31.6 at 125 °C and 1.71 and 1.89 V.
