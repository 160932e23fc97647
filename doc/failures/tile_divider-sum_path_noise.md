# Tile sum path above its noise line

The tile ring's tail current copies the DAC's sum node, and with six fingers of sum diode
driving 32-finger tails (a gain of 5.33 into each) the sum path gives 31.1 ps of the 720 MHz
jitter at slow, against its 5 ps line (run model_mirror, model estimate from device noise and
simulated sensitivities on the schematic). At the sum node the diode gives 95% of the noise at
1 MHz and the units 5%.

A mirror of gain 0.57 or less was built and run: 56 to 190 fingers of w=4 l=0.8 in the sum diode
against 32 fingers of the same size in each tail, DAC units of 56 µm² carrying seven times the
old current on a 35 µA reference, and a 1.9 pF MIM on the sum for its 2.5 ns ramp. The sum path
fell to 6.12 ps and the whole tile ring from 33.4 to 12.6 ps (run model_slow2, same estimate).
It was not kept. The locking ranges narrowed by 25 to 50% (doc/failures/
tile_divider-lock_range_long_tails.md), and in the sign-off run ci_sum, stopped after its
divider bench at fast, the centred 4/3 code no longer locked there: 4.93 MHz of range, 2.19 codes
of 2.26 MHz, against 9.27 MHz before. A gain of 1.33 on four times the old diode area had been
estimated at about 6.3 ps from .noise at the sum node.

The model fits white and flicker noise to the sum's spectrum below 1 MHz, and the diode's
flicker falls only as about f^-0.84 there, so the fit overstates the noise above 1 MHz;
integrating the measured spectrum gave about 17% less (run model_mirror). The sum path stays in
signoff/pending until a mirror that lowers its noise keeps the locking ranges.
