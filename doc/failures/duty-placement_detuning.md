# Duty bench: the placement's beat run detuned twice as far

The first version of the duty bench's placement from code 128 and one beat run sized the beat
run's clock from the curve's own expectation at the beat code. With only code 128 read, that
curve follows the DAC's units linearly, which put the expected free-running frequency of range 3
code 117 at 699 MHz at slow where the ring ran at 713.3 MHz, so the bench clock sat 29.3 MHz
below the ring instead of 15 MHz (run k_duty2_slow, first try, seed 1). The range read there,
713.58 to 719.68 MHz, was 0.2 MHz narrower than at the calibration's detuning, and the beat's
extremes move with the detuning (calibration-beat_reading_5_3.md).

The beat run now takes its expected frequency from the same power law that places its code
(blocks.predict_frequency), so the detuning is the calibration's 15 MHz plus the law's error.
tests/test_divider_duty_runt.py checks that the clock is set from that law.
