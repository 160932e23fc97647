# Diode-connected node overstated the buffer jitter

In the CML-to-CMOS buffer at typical (run folder dev), the mirror diode node gave 841 fs of the 867 fs rms on the rising clk960 edge. Noise charge was gathered over the time the node takes to slew half its swing, but a diode-connected node forgets noise older than its own time constant, which is far shorter there.

The window is now limited by the node's time constant, the capacitance from the charging current and the slew over the conductance that the held .noise run gives at 1 kHz. The mirror node fell to 323 fs and the rising edge to 363 fs rms. A node with regenerative gain would be understated by the same rule, and none of the measured paths has one.
