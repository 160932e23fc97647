# tile_divider: injection too weak for the rescaled ring

After the ring capacitors grew to 5.25 um and the tails to 16 fingers, inj_str 1 (two 0.42 um switch units) no longer locked at 5/3, 4/3 or 3/2 at the typical corner. With the clock stepped from 2 to 22 MHz above the free-running frequency, the tile was only pulled to 580 to 582 MHz at 5/3, 723 to 724 MHz at 4/3 and 644 to 646 MHz at 3/2 (runs tile_lock-typical-5_3, tile_lock-typical-4_3 and tile_lock-typical-3_2). The node capacitance and the tail current both rose by about 1.9 times, so the same switch moved the ring about half as far. At inj_str 3 the largest single kick was 72 ps at 576 MHz and 22 ps at 720 MHz (runs tile_kick-typical-576-s3 and tile_kick-typical-720-s3), but 5/3 locked only from 578.7 to 581.8 MHz, 3.1 MHz wide (run tile_lock-typical-5_3-s3). The unit switch is now 0.84 um, and at inj_str 3 the 5/3 range runs from 577.2 to 583.1 MHz against 573.1 MHz free-running (run tile_lock-typical-5_3-w84).
