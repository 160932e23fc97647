# Noise test inputs

gate_rc.txt is generated: `ngspice -b gate_rc.sp` in this folder writes it. It holds the output
and input noise spectra of a 15 Mohm resistor into 21.5 pF, driven from a 12 kohm node by a
probe current, at 27 °C, in the form the tile reference bench reads.
