# tile_divider: a short across I always advances the ring

A 200 ps pulse on a 0.84 um lvt PMOS across ip and in was swept over the ring's cycle at 576 MHz with injection otherwise off (runs prc1, prcA and prcB). Every position advanced the ring. The advance was 540 ps at 90 and 270 degrees, 137 ps at 157 degrees, and reached its least, 20 ps, at 187 degrees, just after the falling I crossing. A 3 um switch and a weaker latch (10 um against 8 um, run prcC) gave the same shape. The short removes swing, and this ring runs faster at lower swing, so the amplitude effect outweighs the delay a short adds after the crossing.

A pulse after the crossing therefore never retards the ring, and the locking range lies wholly above the free-running frequency. At divide-by 5/3, typical, inj_str 1, code 120 free-running at 568.4 MHz locked from 573.1 to 580.7 MHz, a width of 7.6 MHz with its centre 8.5 MHz above the free-running frequency (run lr1). The window still sets how far up the range reaches, but no window placement brings the centre within 4 MHz at a 15 MHz width, because the centre sits at least half the width plus the 20 ps floor above the free-running frequency. Calibration must keep centring each code in its measured locking range.
