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
dacmm2_slow_s1 to dacmm2_slow_s6), and the DAC stays monotonic in every sample. The larger gate
area puts about 130 pF on the filtered gate, so its corner falls near 100 Hz, and the settle switch
still brings it up before calibration.
