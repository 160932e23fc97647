# tile_divider: ring loses its latch at high tail current

With a 4 um by 0.15 um input pair, the ring left its large-swing mode once the tail current passed about 150 uA. At the fast corner range 2 code 255 ran at 1385 MHz with 0.07 V of swing, and range 3 code 255 did not oscillate at all (run f2fast). At typical, range 3 code 255 ran at 1288 MHz with 0.064 V of swing (run f2typ). The output conductance of the short input pair grows with current faster than the net negative conductance of the cross-coupled loads, so the stage loses its hysteresis and the ring falls back to a small, fast linear mode or to a stable balance. The input pair is now 5 um by 0.25 um, and at the fast corner the top code of the top range holds 0.37 V of swing at 1255 MHz (run vcf).
