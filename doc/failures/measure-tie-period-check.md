# TIE period check too loose

The first `time_interval_error` accepted every interval within half a period of the nominal period. Run against a ten-edge 960 MHz train in `tests/test_measure.py`, a period of 1.9 times the true one passed with no error and gave 8.44 ns of peak-to-peak TIE, and a period of exactly twice the true one raised only because of floating-point rounding. The cause is that an interval of half the nominal period sits exactly on the half-period limit, so a factor-of-2 mistake in the period lands on the boundary of the check. The limit is now a quarter of the period, which still passes any real cycle-to-cycle jitter, and the test includes the 1.9x case.
