# Tile pulse shaper: the pulse near a third of the clock period at slow

The pulse shaper is meant to give pulses of about a fifth of the clk960 period (208 ps), clear
of a third and of a half. With its three delay inverters at 0.28 µm the pulse spanned 172 ps at
fast (ff, 1.89 V, −40 °C) to 331 ps at slow (ss, 1.71 V, 125 °C), 0.318 of the period there and
only 16 ps short of a third, before any wire load from the drawn cell (runs pulse_fast and
pulse_slow, schematic, range 2 code 128 with the injection on). The tile at ss, 1.71 V, −40 °C
still locked every ratio with it: 3.43, 4.51, 1.72 and 4.64 codes at 4/3, 3/2, 5/3 and 2 (run
p_slow_-40_1.71, schematic), the window from −18° to +74° of the falling I crossing and the
switch 0.56 to 0.75 V above its threshold (run w_slow_-40_1.71, 4/3 at range 3 code 114).

The delay inverters are now 0.25 µm long. The pulse then spans 142 ps at fast, 199 ps at
typical, 236 ps at ss, 1.71 V, −40 °C and 273 ps at slow (0.136 to 0.262 of the period), and
its lowest peak at ss, 1.71 V, −40 °C is 1.59 V (runs pulse_fast, pulse_typical,
pulse_slow_cold, pulse_slow and x_l025_slow_-40_1.71, schematic). At ss, 1.71 V, −40 °C the
locking ranges became 3.78, 4.28, 1.91 and 4.72 codes (run x_l025_slow_-40_1.71, schematic),
so the narrower pulse costs the cold end nothing. At ss, 1.89 V, −40 °C the centred 3/2 code
(range 2 code 155) did not lock with the longer pulse, its range read 3.98 MHz (run
p_slow_-40_1.89), and with the shorter one it locks, with 4.50 MHz or 2.40 codes (run
c_slow_-40_1.89). There the window of the centred 5/3 code
spans −33° to +59° of the falling I crossing, and the switch is 0.32 V above its threshold for
the pulse nearest the crossing, where both I outputs sit near 0.95 V and the body effect lifts
the threshold to 0.69 V, and 0.71 V for the later pulse (run wC_slow_-40_1.71). Lengths of 0.24 and 0.22 µm gave 258 and 227 ps at
slow but 135 and 117 ps at fast, further below a fifth, and were not kept.
