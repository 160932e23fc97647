# Forced time points moved the loop

The loop run first forced a time point every 5.2 ps over its last 10 reference cycles, with an
unconnected PULSE source, to reach 200 steps per 960 MHz cycle for the jitter figure. At typical and
at slow the phase error jumped by about 100 ps within 100 ns of the window's start, and vctrl fell by
2 to 4 mV, while the loop had been settling smoothly before it (development runs, 2.0 µs after the
step). The likely cause is that ngspice restarts integration at first order at every breakpoint, so
the window ran under a different integration method, which changed the charge that the pump delivers
in its short pulses. The forced points were removed. The solver already takes steps far below the
20.8 ps maximum at the clock edges, and the edge times are interpolated between those points.

A later run at slow found that the ring runs 1.16 MHz faster at a 5.2 ps step than at 20.8 ps
(runs va_b and va_q, schematic), and that the loop deck now runs at the 20.8 ps maximum nearly
everywhere (34,004 time points over 699 ns, run p5_base). Forced points may therefore have moved
the loop through its ring as well (doc/failures/loop-static_offset_time_step.md).
