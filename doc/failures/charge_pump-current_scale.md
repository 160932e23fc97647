# Charge pump currents 4% below their code values

The first cut gave 61.6 uA at code 0 and 135.8 uA at code 7 in charge_pump_currents at the typical corner, against 64 and 141 uA. The up and down currents still matched within 0.15%, so the error was common to both sides.
The ib diode xp_ref runs at about 1.08 V source-drain, while the cascoded up sources and the replica leg sit near 0.26 V, and channel-length modulation in the l=1 units makes each copy carry about 4% less than the diode.
The diode units were narrowed from w=2 to w=1.85, which raises the diode's Vsg for the same 10 uA. With the ideal 10 uA bench source the currents are now 64.1 uA at code 0 and 141.2 uA at code 7 at typical, and the mismatch is unchanged.
