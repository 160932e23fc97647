# Loop run over its CPU budget

The plan gave the transistor loop 20 minutes a corner, from 6 µs of CPU per transistor per time
step and 150k steps. The first typical run spent 20 ms per accepted time point, because the Newton
solver takes about 4.5 iterations a point at about 9 µs per transistor and iteration. 100 ns of loop
cost 101 s of transient analysis and 27 s of operating point, and with the final tile divider
(about 600 transistors in the loop) a 2.0 µs run with a 10-cycle fine window took more than
57 minutes of CPU at typical.
The run was cut to 1.5 µs after the step, and the fine jitter window to the last 5 reference cycles
(60 tile cycles, twenty repeats of the divide-by-5/3 pattern). The behavioural loop
(benches/dev/loop_behavioural.sp) settles to within 50 ps of zero by 1.0 µs, and the longer
transistor runs were evaluated at the 1.5 µs window before the cut. Each corner's CPU time is printed
as loop.cpu_s and recorded in the README. The two-run scheme of the specification (a behavioural
settling run and ten reference cycles on transistors) is the way to bring a corner under 30 minutes.
