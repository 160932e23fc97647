# GAIN codes at the ends of the range

With the pump and the taps on the constant-gm core, the tap span I_g·R_g followed the resistor
corner, and GAIN reached code 0 or code 7 at four of six points of the range. The first move to
the ring current kept the pump unit at 46 uA (scaled to the ring current) and the tap current at
10 uA at typical. The span then no longer followed the resistors, but the count differences over
the 28 points of the range ran from 130 to 212, and the GAIN table of the old unit put them on
codes 3 to 7, with code 7 at ss, low passives, 1.71 V, −40 °C (runs sweep1 and sweep2, schematic,
outside CI).

Both references are now plain copies of the ring current, and the GAIN rule's unit is the pump's
measured code-0 current at typical, 59.5 uA. The regenerated table puts the differences of the
whole range on codes 1 to 5 with about 10% to spare at either end, and the narrower taps raise
the bandwidth at the chosen code by about 9%, which centres the bandwidth after a change to the
other temperature end inside 1 to 2 MHz (range sweep range_rc).
