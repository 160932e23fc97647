# Loop run over its CPU budget

The plan gave the transistor loop 20 minutes a corner, from 6 µs of CPU per transistor per time
step and 150k steps. The first typical run (about 500 transistors) spent 20 ms per accepted time
point, because the Newton solver takes about 4.5 iterations a point at 9 µs per transistor and
iteration, so 100 ns of loop cost 101 s of transient analysis and 27 s of operating point. At that
rate the 2.5 µs run with its fine jitter window takes close to an hour a corner.
The run was cut to 2.0 µs after the step, which the behavioural loop (benches/dev/loop_behavioural.sp)
shows settled to within 28 ps from 1.25 µs, and the remaining CPU time of each corner is printed as
loop.cpu_s and recorded in the README. The two-run scheme of the specification (behavioural settling
run plus ten reference cycles on transistors) is the way out if a corner passes 30 minutes.
