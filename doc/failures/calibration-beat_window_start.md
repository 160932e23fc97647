# Calibration: the beat window opened before the tile had settled from its start

The locking range of a code is read from the swing of the tile's frequency while it beats against a clock 15 MHz from its free-running frequency. At the slow corner, range 2 code 121 and 5/3, the range read 570.02 to 577.31 MHz (7.3 MHz) with the old start, an initial condition on the ring, injection from 10 ns and a window from 25 ns (run beatcmp). A 400 ns run of the same beat showed the lowest frequency of each 40 ns rising from 570.0 MHz to 572.5 to 573.4 MHz after the first 80 ns, while the top of the swing stayed near 577.3 MHz. The low edge read early in the run came from the start-up, while the tile's bias and the buffer's duty loop settled after the ring began to oscillate, and not from the steady locking range.

Each code's range is now read in one run that starts the ring with a charge kick, counts its free-running frequency over eight cycles, enables the injection, and opens the beat window 40 ns later. With the window opened 15 ns after the injection the same code read 7.44 MHz, and with 40 ns 4.1 MHz (run beatcmp). The calibration at slow then read 572.44 to 577.35 MHz (4.90 MHz) at code 121, and the centred code 122 locked with 17.9 ps of TIE (run cal_slow). The narrower ranges that follow are the tile's own, and the lock_range rows and the model's ratio change are judged on them.
