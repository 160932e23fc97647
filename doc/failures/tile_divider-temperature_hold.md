# Tile divider: a calibrated code holds under 10 °C

**Seen.** The divider bench's hold_temperature row, schematic. On the ring current alone (run
div_typ) the 4/3 code at typical, range 2 code 123, free-ran at 732.76, 717.82 and 707.07 MHz at
7, 27 and 47 °C against a 4.98 MHz locking range, so the target left the range after 3.76 °C.
With 22% of the core current in the tile's reference the worst ratio holds 10.10 °C at typical
(4/3, run dac_typ) and 19.41 °C at fast (5/3, run dac_fast), but at slow only 6.31 °C (5/3,
range 2 code 140: 569.68, 573.29 and 580.41 MHz at 105, 125 and 145 °C against a 3.66 MHz
range) and 8.7 °C at ratio 2 (run dac_slow).

**Cause.** The ring's swing is the Vsg of its lvt diode load at the tail current, |Vth| plus
an overdrive. At low current the threshold, which falls with temperature, dominates and the
ring speeds up when hot (about +0.13 %/K at 322 MHz at a fixed current, typical). At high
current the overdrive, which rises as mobility falls, dominates and the ring slows (about
−0.04 %/K at 1073 MHz). The ring current alone falls about 0.16 %/K at every corner. With 22% of
the core current the 720 MHz codes still slow down when hot while the 576 and 480 MHz codes speed
up, so no single share holds all four: the slopes run from −0.22 MHz/K (4/3 at typical,
colder side) to +0.42 MHz/K (ratio 2 at slow, hotter side). Free-running runs near 720 MHz
with shares of 0 and 25% at the three corners (run tc) give each slope against the share, and by
that linear estimate any share that brings one end under the limit takes the other further
over it.

A load with more overdrive in its swing did not help. With the diode loads at l=0.7, or at
w=5, the free-running slope at typical still changed sign between the high and the low codes,
from −0.03 to 0 %/K at 575 MHz to +0.08 to +0.10 %/K at 372 MHz with l=0.7, a wider spread than
the kept circuit's (−0.03 to 0 %/K at 717 MHz, +0.05 to +0.07 %/K at 472 MHz), and the ring ran
34 to 39% slower at the same code (run tc3).

**Fix.** The tile's reference takes 22% of the bias core's current beside the ring current,
which meets the row at typical and fast. At slow it stays unmet in signoff/pending with these
figures and three attempts. Holding a tile over a wider change needs tracking after calibration.
