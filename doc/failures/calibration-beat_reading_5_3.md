# Calibration: the 5/3 beat reading moves with the detuning

At slow, range 2 code 122, two beat runs of the same code read different 5/3 locking ranges:
574.31 to 577.52 MHz (3.20 MHz) with the clock 15.6 MHz below the code's free-running frequency
(run div2_slow), and 573.29 to 578.30 MHz (5.01 MHz) with it 14.9 MHz below (run duty_nom). The
middle of the swing agreed within 0.1 MHz. At 5/3 the frequency taken over each three-cycle
pattern carries a ripple of about ±2 MHz at a fifth of the tile frequency, which the beat's
slower swing rides on, so the extremes that the window catches depend on how the beat lines up
with that ripple. At 4/3, 3/2 and 2 the swing read the same at the detunings seen (9.17 MHz over
80 to 140 ns windows at 4/3, run cal_slow).

The centre, which places the calibrated code, is not affected, and every centred 5/3 code locked
in its check. The width, which gives lock_codes_5_3 and the model's Adler parameters, is read to
about ±1 MHz at 5/3, not to a tenth of a code. It stays open in signoff/pending; the beat
frequency read over whole beats at two known offsets (f_b² = (f − f_c)² − Δ_L²) would not depend
on the ripple.
