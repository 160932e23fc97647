# Loop placed at the pump's offset spent its window moving to its own

The loop bench placed the reference on the feedback at the static offset that the pump's
measured current mismatch gives (t_reset times the up and down currents' difference over the up
current), 0.36 ps at slow. The whole loop settles elsewhere. Its feedback came 0 ps from the
reference at the release and 49.3 ps after it some 300 ns later (run loop_slow1), so in the
20-cycle window the loop was still moving by about 10 ps. The tile follows clk960, and the mean
of its time error per reference cycle rose from -8.8 ps in the first cycle of the window to 1.9 ps
in the ninth. That transient, on top of the tile's own 5/3 pattern (18.0 ps from the mean of
each pattern position), gave loop.dj_pp_ps 30.3 ps at slow against the row's 30 ps, with 5.2 ps
of drift.

The pump's mismatch is not what sets the offset. The detector's and pump's switching also
deliver a net charge, and the settling run, which has the PFD, pump and filter on transistors
and a behavioural oscillator, settles to 36.2 ps at slow. The loop bench now runs the settling
run first and places the reference at its static offset. The whole loop then settles to
45.5 ps, so it moves by about 9 ps less in the window, and loop.dj_pp_ps reads 20.1 ps with
-1.0 ps of drift, the lock error 46.3 ps and the tile's walk 0.9 ps (run loop_slow2, schematic,
same tile code and alignment).
