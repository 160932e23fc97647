# Fast corner 30% high with 0.3 um loads

With 16 um by 0.3 um load halves and the bias block in the bench, band 7 at the middle tap ran at 977 MHz at typical, 923 MHz at slow and 1276 MHz at fast (r_b7_typical, r_b7_slow, r_b7_fast). Fed with a fixed 30 uA into the tail reference, the ring alone ran at 800 MHz at typical, 1109 MHz at fast and 616 MHz at slow_cold, with a swing of 0.97, 0.79 and 1.16 V (r_ring_<corner>).

At 0.3 um the pfet threshold moves strongly with process and temperature, so the replica swing, and with it the delay per unit of current, followed the corner. At 0.5 um the spread at a fixed current fell from 1.80x to 1.44x across all seven corners, but the ring ran at only 515 MHz at 30 uA because of the larger gate area (r_rL0.5_<corner>).

The loads are now 16 um by 0.4 um, which gave 853, 810 and 1030 MHz in band 7 at typical, slow and fast at the same power (r_v3_<corner>).
