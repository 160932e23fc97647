# Runt bench: five of twelve ratio changes still unlocked after 250 ns

The runt bench at slow, standing alone with its own calibrated codes (4/3 at range 3 code 186, 3/2 at range 3 code 91, 5/3 at range 2 code 122, 2 at range 1 code 117), gave a narrowest pulse of 636 ps against the 556 ps row (run duty/runt_slow, schematic). Over the last 50 ns of each 250 ns change the tile ran at these frequencies:

| change | to | tile (MHz) | locking range at the centre code (MHz) |
|---|---|---|---|
| 1 | 4/3 | 729.03 | 715.49 to 724.80 |
| 2 | 3/2 | 627.02 | 631.81 to 648.13 |
| 6 | 4/3 | 728.14 | 715.49 to 724.80 |
| 9 | 4/3 | 731.95 | 715.49 to 724.80 |
| 10 | 5/3 | 567.72 | 573.29 to 578.30 |

These five lie outside the range. Changes 8 (3/2, 634.94 MHz) and 11 (3/2, 640.87 MHz) lie inside it but off the target, so they had not settled either. The other five read within 0.5 MHz of their targets.

This is the failure recorded as C11 in the design review, seen again with the calibration now run inside the bench. The cause given there is the DAC's switched units, whose drains kick the units' shared gate on every code step. This run did not probe that gate. The fix is not made yet, and it is the one the review names: units that steer their current, or cascoded units, so that no code change disturbs the shared gate.
