# tile_divider: range 0 code 0 did not start from noise

With 3 um MIM capacitors, a 160-unit DAC base and a 20-finger sum diode in range 0, the tails carried 24 uA at code 0 of range 0. After a 5 mV nudge the ring still showed only 0.025 V of swing 60 ns later at typical and 0.028 V at the fast corner (runs free3_typical and free3_fast), while codes with 34 uA or more started. The same build ran at 676 MHz or faster at the fast corner in every range, so 480 MHz was out of reach there, because the ring's own and the buffer's parasitics dominated the 3 um capacitors. The capacitors are now 5.25 um, the base is 240 units and the tails have 16 fingers against a 15, 11, 8 or 6 finger diode, so code 0 of range 0 draws 64 uA a tail and starts at every corner, and 480 MHz lies in range 0 at the fast corner.
