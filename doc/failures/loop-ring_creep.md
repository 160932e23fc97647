# Ring start-up creep held the loop off lock in the window

The loop run starts the ring from an initial condition on one ring node with the detector held,
and the PLL's blocks alone show the ring's frequency still rising long after it has started: at
the slow corner and a fixed control voltage it ran at 960.84 MHz over 21 to 42 ns and at
961.87 MHz over 208 to 229 ns, about 5 MHz/µs at 100 ns and 2.5 MHz/µs at 200 ns (run
explore_slow). Over the same runs vctrl, the floor mirror's filtered gate, vbn and vbp held to
within 10 µV, so neither the filter nor the floor current moves the ring. The source inside the
ring was not found.

After the release the loop has to follow that creep. In the 20-cycle window of run loop_slow
the phase error went from -41 ps to -91 ps, and the tile, which follows clk960, drifted by
-49.5 ps against 576 MHz, so loop.dj_pp_ps read 71.5 ps against the 30 ps row at slow. The
lock error of 91.2 ps is the same drift seen at the detector. The ten-cycle method's figure at
slow (28.8 ps, with -14.6 ps of drift over 4.5 cycles) shows a drift of the same sign.

No fix has been run. The run must start with the ring at its running state, which needs the
creep's source first, and the loop and the PLL blocks alone must then start alike.
