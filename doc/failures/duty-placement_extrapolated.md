# Duty bench: a code placed 43 codes from its measured pair did not lock

The first duty run at slow failed 3 of its 16 samples (samples 7, 11 and 13 of run duty). In sample 7 the tile at range 3 ran at 737.9 MHz at code 182 and 742.6 MHz at code 190, about 28 MHz above the nominal sample, and the code for 4/3 came out at 139, 43 codes below the pair it was taken from. Over that distance the DAC's curve departs from the pair's slope, and code 139 did not lock even in the longer run. Samples 11 (5/3, code 159 against a nominal 124) and 13 (4/3, code 246) failed the same way.

The bench then measured the pair again around the placed code whenever that code lay outside the pair, up to three pairs, before the lock run. It has since dropped placement from the nominal shift altogether. Each sample now runs the calibration rule at its own codes, with beat runs that measure its own locking range, so no code is carried over from another sample or another bench.
