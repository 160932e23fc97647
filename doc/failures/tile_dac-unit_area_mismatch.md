# Tile DAC: segment boundaries close to a lost step under mismatch

**Seen.** The tile DAC block bench (tile_dac.sp, schematic, slow, mismatch seeds 1 to 6) reads the
DAC current on both sides of codes 15/16, 127/128 and 239/240, where 15 binary units or a run of
segments hand over to one more segment. On the 8 µm² units (2 µm by 4 µm) seed 5 gained only
0.014 µA from code 15 to 16 against a nominal step of about 0.20 µA, 0.07 of a unit, and seed 4
gained 0.068 µA there (runs mm/base_s1 to mm/base_s6). The first units of the low-gain sum
mirror, 7 µm by 2 µm at seven times the current, gained at least 0.363 µA against about 1.47 µA,
0.25 of a unit (seed 4 at code 127/128, runs dacmm_slow_s1 to dacmm_slow_s6).

**Cause.** The step at a boundary is one unit less the mismatch between the units handed over and
the segment taken on, so the units must match well inside half a unit. The 8 µm² unit did not, and
the 2 µm unit matched worse in these samples than its 14 µm² of area suggested.

**Fix.** The units are 14 µm by 4 µm (56 µm², the old W/L times seven at the old length). The same
six seeds then step by 0.997 to 1.913 µA at the three boundaries, at least 0.68 of a unit (runs
dacmm2_slow_s1 to dacmm2_slow_s6), and the DAC stays monotonic in every sample.

The larger gate area then leaked about 29 pA at slow through the 15 MΩ filter resistor, so the
gate sat 1.09 codes from the value that the closed settle switch gives, and the divider bench's
start from the gate at vdd never came within 0.25 code (runs div_slow and cold_slow, 200 µs). The
resistor is now three segments of 100 µm, about 2.5 MΩ, which keeps the corner under 1 kHz on
about 130 pF of gates, and the same start comes within 0.25 code after 34.6 µs (run cold2_slow).
