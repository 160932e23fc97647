# Behavioural loop: edge offsets rounded to 1 ps

The first edge table of the behavioural loop took the reference and feedback edge times from two separate `meas ... when` results and subtracted them, which gave lock_error_ps = 3 and drift_ps = 0 exactly in the typical run.
A `meas` result in the control section keeps only seven significant digits, so an absolute time near 2.5 us is rounded to 1 ps.
The offset is now measured directly with `meas ... trig ref ... targ fb`, whose small result keeps its full resolution, and the absolute edge time is used only for the settling time.
