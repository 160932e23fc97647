# Tile divider: narrower locking ranges on the low-gain sum mirror

**Seen.** The divider bench at slow, schematic, on the sum mirror with 0.8 µm tail fingers and a
gain of 0.57 in range 3 (run div_slow) gives 3.86 MHz (2.42 codes) at 4/3, 5.78 MHz (4.43 codes)
at 3/2, 2.78 MHz (1.87 codes) at 5/3 and 4.59 MHz (3.78 codes) at 2. The same bench on the
previous tile gave 5.69, 8.09, 3.60 and 6.69 MHz (3.46, 4.18, 2.53 and 5.77 codes) with the older
bench clock (run base_div_slow), and 6.21, 7.62, 3.73 and 6.87 MHz in a later run with the
present clock (run d_divider_slow). Single beat runs at one code are less clear: the previous tile
gave 3.66 MHz at 4/3, range 3 code 125, and this one 4.23 MHz at code 111 (runs var/b_Vb and
var/b_V0). Every lock_range row is still met, but 5/3 keeps only 0.37 code over its 1.5-code row,
and a narrower range lengthens the ratio change and shortens the temperature hold.

**Cause.** Not established. Two candidates were ruled out by one beat run each at 5/3, range 2
code 118, slow (folder var, schematic): the comparator tails on the old 0.4 µm fingers gave
2.62 MHz and the ring tails with the old drain areas gave 2.91 MHz, against 2.73 MHz on the kept
circuit. Candidates still open are the tails' higher output resistance at 0.8 µm, which lets the
tail current follow the ring's common mode less during an injection pulse, and the sum node's
larger capacitance, which no longer lets the tails' drains move their own gates.

**Fix.** Open. The beat runs compared here carry a spread of about 1.5 MHz at one code between
detunings, so each candidate needs the divider bench's own calibrated reading before a change is
kept.

**At fast.** In the sign-off run ci_sum (stopped after its divider bench at fast, schematic) the
ranges at fast were 4.93 MHz at 4/3 and 4.55 MHz at 3/2, against 9.27 and 13.18 MHz on the
previous tile, and the centred 4/3 code (range 1 code 115, 2.26 MHz a code) did not lock, which
fails the specification's lock_range_4_3 row. The low-gain mirror was therefore taken out of the
circuit, and the tile keeps its earlier sum diode until the narrowing is understood.
