# Tile DAC kicked its own gate when a code changed

The DAC switched its unit cells off rather than steering them. An off cell's drain rose to vdd,
so its channel charge and drain overlap moved the units' shared gate. A step from code 91 to 186
in range 3 at slow kicked that gate by 16 mV, the tile ran 30 MHz high after the step and 7 MHz
high 260 ns later, and 5 of the 12 ratio changes of the runt run were still unlocked after 250 ns.
Behind the 1 kHz filter that the reference now needs, such a kick would last for about 0.6 ms.

Every cell now has its own lvt cascode, biased from the unfiltered reference diode, and steers its
current into the sum or into vss through a dump network that is the dual of the sum network. The
same step moves the filtered gate by 4 µV (0.03 code) 50 µs later, and the unit drains differ by
2 to 5 mV between the two states (scratch runs of the held DAC at slow, −40 °C and typical,
schematic).

The first steered DAC still missed the 20 ns check by 15 to 19 codes, because the tail-gate filter
(2 kΩ, 2.5 pF) and the sum diode's own resistance gave a time constant of about 7.5 ns. The
filter is now 250 Ω and 0.2 pF beside the tail gates, within 0.05 code at typical and 0.15 code
at ff and 125 °C 20 ns after that step. The divider bench checks the twelve ratio changes' own
code and range pairs at every corner.
