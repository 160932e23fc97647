# Noise test inputs

gate_rc.txt is generated: `ngspice -b gate_rc.sp` in this folder writes it. It holds the output
and input noise spectra of a 15 Mohm resistor into 21.5 pF, driven from a 12 kohm node by a
probe current, at 27 °C, in the form the tile reference bench reads.

contributions.raw is generated: `ngspice -b contributions.sp` in this folder writes it. It holds the
output noise of four resistors (1, 2, 4 and 8 kohm) in parallel at 27 °C, three of them inside a
block instance named xring, with every device's contribution listed, in the form the tile's
supply noise split reads.

mirror.raw is generated the same way by mirror.sp: 2, 4 and 8 kohm inside xring with two 1 Gohm
resistors, one of them outside it, so that every device that matters falls in a group.
