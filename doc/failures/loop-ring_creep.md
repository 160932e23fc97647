# Ring start-up creep held the loop off lock in the window

The loop run starts the ring from an initial condition on one ring node with the detector held,
and the PLL's blocks alone showed the ring's frequency still rising long after it had started: at
the slow corner and a fixed control voltage it ran at 960.84 MHz over 21 to 42 ns and at
961.87 MHz over 208 to 229 ns, about 5 MHz/µs at 100 ns and 2.5 MHz/µs at 200 ns (run
explore_slow). Over the same runs vctrl, the floor mirror's filtered gate, vbn and vbp held to
within 10 µV.

After the release the loop had to follow that creep. In the 20-cycle window of run loop_slow
the phase error went from -41 ps to -91 ps, and the tile, which follows clk960, drifted by
-49.5 ps against 576 MHz, so loop.dj_pp_ps read 71.5 ps against the 30 ps row at slow. The
ten-cycle method's figure at slow (28.8 ps, with -14.6 ps of drift over 4.5 cycles) showed a
drift of the same sign.

The cause was in the VCO's band capacitors. The node between each capacitor and its open switch
had no DC path, so the operating point left it where the junction leakage balanced, and once the
ring ran, the switch's drain junction rectified the swing coupled through the capacitor. Between
40 and 290 ns the open nodes of the second stage rose by 65 to 69 mV and those of the third by
26 mV, and the lower junction capacitance let the ring run faster (run creep, band 4 at 0.803 V,
slow). A long-channel PMOS from each open node to vdd stopped the creep, but its inversion
channel added about 27 fF to the node and band 4 fell from 961 to 846 MHz (run creep_pmos). A
0.3 MΩ high-resistance poly bleed from each switch node to vss holds the open node at 0 V with a
time constant of a few nanoseconds and carries no current when the switch is closed. Band 4 then
runs at 945.21 MHz from 43 ns on, within 5 ppm over the next 300 ns (run creep_bleed).
