# Calibration model: the pair read in the last round was never checked

**Seen.** In the duty bench at slow (run duty2, schematic) mismatch sample 4 stopped with
"range 3: no two codes straddle 720.00 MHz after 4 rounds". Its last round had read range 3
codes 112 and 113 at 718.59 and 720.31 MHz, which straddle the target.

**Cause.** The bench's search for two neighbouring codes around a target read a new pair in
each round and checked a pair only at the start of the next round, so the pair of the last
round was read and thrown away. Far from the target the interpolated curve misplaced the first
pairs, and this sample needed all four rounds.

**Fix.** The pair of the last round is checked before the search gives up
(tests/test_calibrate_tile.py, a known curve that straddles in the only round allowed).
