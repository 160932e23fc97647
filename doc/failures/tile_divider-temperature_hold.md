# Tile divider: a calibrated code holds under 10 °C on the ring current

**Seen.** The divider bench's hold_temperature row at typical (run div_typ, schematic): the
4/3 code, range 2 code 123, free-runs at 732.76, 717.82 and 707.07 MHz at 7, 27 and 47 °C.
Its locking range is 4.98 MHz wide, so the target leaves it after 3.76 °C. 3/2 holds 4.38 °C
and 5/3 6.87 °C. At slow (run div_slow) ratio 2's code, range 1 code 158, gives no clock at
105 °C: clki0 stays near 0 V for the whole 31 ns free-running run.

**Cause.** The tile DAC now takes the bias block's ring current (Vgs over R, about −0.11 %/K).
The tile ring's frequency at a fixed current also falls with temperature, so the two do not
cancel and the tile falls about 0.09 %/K. Why the slow corner's code stops at 105 °C, in the
ring or in its buffer, is not found yet.

**Fix.** Not made yet. The row stays unmet in signoff/pending with its best figure.
