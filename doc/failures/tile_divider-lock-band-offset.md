# tile_divider: locking band below the free-running code

With a 90 degree window, divide-by 5/3 locked at codes 62 to 68 while 576 MHz free-running needed code 70 (runs R3 and tile_free), so the locked band sat about 17 MHz of free-running frequency below the target code. A 90 degree window admits two of the five pulses of the 5/3 pattern for part of the cycle, and a pulse that lands on the plateau always speeds the ring up. Making the negative input of each comparator 3 um against 2 um narrows the window and shrinks the offset, but does not remove it: the final cut locks at codes 78 to 84 while 576 MHz free-running is code 87, and at 3/2 it locks at 96 to 108 against a free-running code of 112 (runs tile_lock-typical and tile_free-typical). A 4 um input moved the band only one code closer (run K1), and delaying the window made it worse (run WD1 locked to 640 MHz from code 70 upward). This is still open, so calibration with injection off will pick a code that does not lock until the band is centred or the calibrated code is offset.
