# Duty bench: short free-running reads do not share a mismatch sample with the beat runs

The duty bench was put on the lock bench's placement: each range's curve from short runs from a
kick with the clock held low, and one beat run per ratio with a window sized by the shifts
measured. At slow with mismatch seed 3 both versions placed the same codes within one (4/3
code 104, 3/2 code 177 against 176, 5/3 code 132, 2 code 155 against 156) and read the same duty,
49.679 to 50.667% against 49.679 to 50.673% (runs duty_old_s3 and duty_new_s3, schematic). The
tile time fell only from 2056 to 2022 ns, because the short reads disagreed with the beat runs:
the 4/3 free-running code read 120 from the short runs and 106 from the free-running runs, and
the placement took six beat runs instead of eight with longer windows. A short run has no bench
clock source, so its deck holds different devices, and the mismatch sample that ngspice draws for
the tile most likely differs from the one in the beat and lock runs of the same seed (not yet
confirmed by a run of one code in both kinds of deck).

The duty bench keeps its own free-running runs. A short run that holds the clock source with its
input tied low would hold the same devices, and would have to be checked against the beat run's
own free-running count under mismatch before the duty bench uses it.
