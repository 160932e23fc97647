# Lock bench: a centred code outside its locking range at ss, 1.71 V, −40 °C

**Seen.** In the sign-off run of CI after the lock bench landed, lock_range_across and
centre_locks_across read 0 at slow, −40 °C, 1.71 V. The same bench through `signoff sim` at that
point (schematic) placed 5/3 at range 2 code 119 from one beat run at code 121, which read
576.49 to 579.99 MHz (3.50 MHz, 1.92 codes of 1.83 MHz). The Adler picture moved that range with
the short runs' curve and gave codes 119 and 120 inside it, 119 only 0.33 MHz from the upper
edge, and the calibration rule stores the middle rounded down, 119. The centre-lock run at 119
did not lock, also at twice the settling time. Two 1.2 µs runs (run long53, schematic) showed
why: code 120 locked within 45 ns and stayed at 576.000 MHz, while code 119 slipped a cycle every
330 ns and ran 0.1 to 2.7 MHz below the goal throughout. Code 119 lies outside the range, and the
prediction from one beat run is wrong at the level of a fifth of a code.

**Cause.** The bench stands in for CAL's lock test with the Adler picture of one beat run. The
chip's calibration tests every code of its edge search with a lock run of its own, so it would
have found code 119 outside and stored code 120. With under two codes of range the rounding of
the middle leaves no margin for the prediction's error.

**Fix.** When a centred code does not lock, the lock bench takes the side from the failed run
(below the goal drops the code and those below it, above the goal the code and those above it)
and runs the centre of the codes that remain. Nothing is left when the window held two codes and
the tile ran above the goal, and then the figure stays 0. The locking range in MHz and codes is
the beat run's, unchanged.
