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

A third mirror keeps the tails as they were and scales the rest by four: a 40 µA reference (four
copies of the bias block's tile share), DAC units and cascodes of w=8 (32 µm²) at four times the
unit current, 80, 52, 36 and 24 fingers of sum diode (w=2 l=0.4) against 32 in each tail, so that
every range keeps its tail current at a gain of 0.40 to 1.33, and a 3.4 pF MIM on the sum for its
ramp. The sum path fell from 27.8 to 13.8 ps and the whole estimate from 44.4 to 37.2 ps at slow
(run sum4_model, model estimate from device noise and simulated sensitivities, schematic; 13.6
and 37.2 ps in run ci_sum4), and
the DAC's error 20 ns after a ratio change at ss, 1.71 V, −40 °C from 0.36 to 0.006 code (run
sum4_lock; both runs had the filter resistor as five segments of 100 µm, since written as the 20
segments of 25 µm that the layout draws). It is kept. The gain itself does not set the sum path: the tails copy the diode's
relative current noise, whose flicker part falls only with the diode's gate area, and four times
the area halved it, as the 27.8 to 13.8 ps shows. 5 ps needs about (13.8/5)² ≈ 7.6 times this
diode's area again. At the tails' finger length that is some 180 fingers in range 3 and a
proportionately larger sum current, or longer fingers, which the tails would have to share to keep
the ranges' ratios; the 0.8 µm fingers of the second mirror are the form that narrowed the locking
ranges.

The model fits white and flicker noise to the sum's spectrum below 1 MHz, and the diode's
flicker falls only as about f^-0.84 there, so the fit overstates the noise above 1 MHz;
integrating the measured spectrum gave about 17% less (run model_mirror). The sum path stays in
signoff/pending with these three attempts until a diode of that area keeps the locking ranges.
