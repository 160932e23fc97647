# Tile ranges did not cover the ring current's spread

On the ring current the tile's frequency at one setting spreads about 2.1 times over the range,
from slow (ss, 125 °C) to ff at 1.71 V and 125 °C with low passives, because the ring current
itself follows process and the resistor corner (Vgs over R) and the ring's capacitors follow the
capacitor corner. The DAC of the constant-gm design spanned 2.06 times in current in a range and
the four ranges 2.5 times, 5.2 times in all, while the targets need about 4.8 times in tail
current before any margin. At slow 720 MHz lay beyond range 3 code 255 (627 MHz), and at ff and
125 °C 480 MHz lay below range 0 code 0 (545 MHz) (scratch scan of codes 0, 128 and 255 in
every range at the three corners and two crossings, schematic).

With margins of 24 codes plus the plan's 8% mismatch shift at both ends of a range, the usable
window of a range with a 240-unit base is only about 11% wide in frequency, so the ranges left
gaps. The base is now 120 units (a range spans 3.1 times in current), the sum diode switches
between 18, 12, 8 and 6 fingers against 32 in each tail, and the reference has 38 units. A scan
of the new netlist puts every target at least 26 codes inside one range at the three corners
and both crossings after the 8% shift, by linear reading between codes 0, 128 and 255 (worst at
slow and −40 °C, 720 MHz in range 2). The span bench measures it at every corner and crossing.
