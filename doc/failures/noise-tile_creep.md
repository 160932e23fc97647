# Tile ring crept in frequency under the kicks

The first ISF run on the reworked tile ring at range 2, code 128 and typical failed with an edge-fit residual of 7.3 ps against a largest shift of 45 ps (run folder run-typical-final). Its period rose from 1316 ps to 1342 ps during the kicks and then settled slowly. Kicks of alternating sign, which leave no net charge on ip, gave the same rise (run folder tile-alt), so the kicks were not the cause.

The start-up was. Forcing ip to 0.3 V at time zero held the ring in a slower mode, near 1460 ps, for the first 25 ns, and the final frequency was still creeping by 0.3% over the next 40 ns (run folder tile-start). A 2 fC start-up pulse reaches 1337 ps by 28 ns. The ring now starts from that pulse and settles for 40 ns, the kicks keep alternating in sign, and the edge fit carries a quadratic and a cubic drift in time beside the step at each kick. On synthetic edges with 100 fs of noise the drift terms hold the error of each shift at 110 fs, against 88 fs without them on a steady ring and 464 fs without them on a creeping one. The same tile run then fitted with a residual of 882 fs (run folder tile-drift).
