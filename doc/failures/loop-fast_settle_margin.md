# The tile at fast barely meets the loop bench's settling rule

The loop bench requires the tile's pattern phase to move by at most 5 ps over the two reference
cycles before its 20-cycle window. At fast, with the reference placed at the settling run's
static offset, it moved 4.55 ps with the 5/3 centre at code 82 (run loop_fast2) and 6.29 ps with
the centre at code 81 (run ci_bracket, where the tile curve's bracket measured far guesses one
code at a time), so that run's loop bench failed and gave no loop rows at fast.

The tile follows the loop. At fast the settling run's static offset (32.8 ps) lies about 8 to
11 ps below the whole loop's (40 to 44 ps in the window), and the loop is still pulling its
phase there during the window: clk960's mean period changes by up to 0.17 ps from one reference
cycle to the next (about 160 ppm), and the tile's mean delay behind clk960 moves with it, by
up to 6 ps. At slow and typical the same placement leaves the tile moving by 0.44 and 0.38 ps
(runs loop_slow2 and sim_typical).

The bracket change was withdrawn, so the fast corner runs at code 82 again. The thin margin stays
open in signoff/pending (loop_settle_fast) until the placement reaches the whole loop's own static
offset at fast.

With the 32-band VCO the fast corner's tile moved 5.05 ps (run loop2/fast, centre code 81) and the loop bench failed. The release fell on the last feedback edge of the alignment run, 68.8 ns at fast against 48.5 ns at slow and typical, because the divider's phase differs by corner, so fast had only six reference cycles between the release and the window where the others had seven. The release now falls on the last feedback edge that leaves seven cycles, at 48.0 ns at fast, and the tile moved 2.89 ps there (run loop3/fast).
