# tile_divider: two-stage ring that would not oscillate

The first ring probe had lvt diode loads 10 um wide and cross-coupled loads of 8, 10 and 12 um, and it settled to a DC point at every tail current from 100 to 700 uA (run ring0, vmax equal to vmin). Two single-pole stages cannot reach the 180 degrees of shift the loop needs, so the stage must latch. With the cross-coupled pair wider than the diode (10 um against 6 um, 1.4 um against 1 um in the probe) the stage has hysteresis and the ring oscillates with about 0.5 V of differential swing.
