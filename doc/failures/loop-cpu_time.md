# Loop run over its CPU budget

The plan gave the transistor loop 20 minutes a corner, from 6 µs of CPU per transistor per time
step and 150k steps. The first typical run spent 20 ms per accepted time point, because the Newton
solver takes about 4.5 iterations a point at about 9 µs per transistor and iteration, so 100 ns of
loop cost 101 s of transient analysis and 27 s of operating point. With the final tile divider
(about 600 transistors in the loop) the time step also falls far below its 20.8 ps maximum at the
clock edges (median 1.8 ps), and a run of 2.0 µs after the step took 75 to 82 minutes of CPU at each
corner.
The run was cut to 1.5 µs after the step. The development runs show the phase error settled to
35 ps (typical), 66 ps (slow) and 29 ps (fast) over the last 20 reference cycles of that window.
Each corner's CPU time is printed as loop.cpu_s and recorded in the README. The two-run scheme of
the specification (a behavioural settling run and ten reference cycles on transistors) is the way to
bring a corner under 30 minutes.
