# Calibration model: a beat run's count made a tile curve fall

**Seen.** In the duty bench at slow (run duty3, schematic) mismatch sample 16 stopped with
"tile frequency is not monotonic in range 3": code 106 read 575.42 MHz and code 107 574.9 MHz,
where one code adds about 1.6 MHz.

**Cause.** The 575.42 MHz came from the free-running count at the start of a 5/3 beat run, which
the calibration model stored in the range's curve beside the readings of the free-running runs.
With the clock running near the ring, the beat run's count sits up to about 0.4% off a
free-running run of the same code, more than a code's step, so the two kinds of reading cannot
share one curve code by code.

**Fix.** A beat run's count is kept in the curve only where it agrees with the curve's own
readings; otherwise the bench says so and the curve keeps its free-running runs
(tests/test_calibrate_tile.py). The Adler placement uses only differences of the curve, so the
centre it picks does not depend on which reading the curve holds at the beat run's code.
