# Tile ring did not start at ff and 125 °C

At ff, 1.71 V and 125 °C the ring did not oscillate at most codes: a 90 fC kick decayed from
0.53 V to 0.03 V of swing over 40 ns. The lvt loads sit at only 0.17 to 0.29 V of Vsd there,
because the common mode rises to 1.4 to 1.54 V, and their output conductance then cancels the
latch's negative conductance. At range 1 code 128 the net load conductance of a stage was
+2.5 µS against −52 µS at typical, so the ring was a damped resonator (operating-point runs of
the stage devices' gm and gds, schematic).

A wider latch (12 µm) made the load negative but lowered the frequency by 15 to 30% at every
corner. The diode loads are now 8 µm at 0.5 µm, whose higher threshold and lower output
conductance leave the latch stronger at every corner; the ring now starts at range 0 code 0 with
0.47 V of swing at ff and 125 °C. Its larger swing starves the tails at the top of the current
range, so the ring capacitors went from about 55 to about 35 fF to keep 720 MHz at slow below
that current.
