# tile_divider: injection holds the ring still at the fast corner

At the fast corner, range 0 code 182 runs free at 572.6 MHz, but with inj_en high from the start of the run and a 962.6 MHz clock the differential swing was only 7.4 mV at inj_str 3 and 3.1 mV at inj_str 1 between 60 and 90 ns (runs tile_fastdiag and tile_fastdiag-s1). The lock search at that code then saw clk_i stop (run tile_lock-fast-5_3-d). The likely cause is that the window comparators rest with the window open when the ring sits at its balanced point, so every clock pulse shorts I and the ring cannot build up. This was not confirmed and is not fixed. Until it is, inj_en must be raised only after the ring runs, and the window should be made to rest closed, for example with a small built-in offset in the Q comparator.
