# Tile sum path above its noise line

The tile ring's tail current copies the DAC's sum node, and with six fingers of sum diode
driving 32-finger tails (a gain of 5.33 into each) the sum path gave 31.1 ps of the 720 MHz
jitter at slow, against its 5 ps line (run model_mirror, model estimate from device noise and
simulated sensitivities on the schematic). At the sum node the diode gave 95% of the noise at
1 MHz and the units 5%.

The mirror now has a gain of 0.57 or less into each tail: 56 to 190 fingers of w=4 l=0.8 in the
sum diode against 32 fingers of the same size in each tail, and DAC units of 56 µm² carrying seven
times the old unit current, so that the same codes reach the same tail currents. A 1.9 pF MIM on
the sum keeps its time constant near 2.5 ns. The sum path fell to 6.12 ps and the whole tile ring
from 33.4 to 12.6 ps (run model_slow2, same estimate). A gain of 1.33 on four times the old diode
area had been estimated at about 6.3 ps from .noise at the sum node, and was not kept.

The 6.12 ps still misses 5 ps. The model fits white and flicker noise to the sum's spectrum below
1 MHz, and the diode's flicker falls only as about f^-0.84 there, so the fit overstates the noise
above 1 MHz; integrating the measured spectrum gave about 17% less on the earlier tile. The
figure stands in signoff/pending with its attempts.
