# Feedback divider started in another state in the loop

The loop bench first placed the reference on the feedback edges of a deck that held the PLL's
blocks alone (bias, detector held, pump, filter, ring, CML-to-CMOS buffer and feedback divider),
started exactly as the loop run starts. At the slow corner the loop's first feedback edge after
the release then came 8.3 ns before the reference, eight clk960 cycles from where the blocks alone
had put it, and the loop pulled the ring up to 1031 MHz and the tile out of lock (development run
short_slow). The ring's edges agreed. The divider did not, because the operating point leaves
its dynamic nodes and latches to the solver, which resolved them differently with the tile in the
deck: the feedback rested high at time zero without the tile and low with it. Two runs of the
blocks alone at control voltages 5 mV apart also started the divider eight cycles apart.

Both decks now set the divider's state in their initial conditions (count 000, both halving
stages parked as they rest with clk960 high, the masters equal to their outputs), and the loop
bench fails when the feedback at the release lies more than 20 ps from where the blocks alone
placed it.
