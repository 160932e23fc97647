# Dummy node collapsing during long one-sided pulses

With a 30 uA follower tail and 0.8 pF on the dummy node, charge_pump_charge at typical showed the dummy 658 mV below vctrl at the end of a 10 ns up pulse and 523 mV above it during a 10 ns down pulse. The idle source then left saturation, and the down current in the following pulse came out 4.2% high because the collapse kicked the cascode bias lines.
The follower can only source or sink its tail current, while a one-sided pulse leaves the full pump current (about 100 uA) unbalanced on the dummy node.
The tail was raised to 40 uA and the dummy capacitor to 4 pF, which slows the droop to about 18 mV/ns. The droop after 10 ns is now 182 mV, and the charge of a 10 ns pulse is within 0.9% of current times width. Pulses longer than 10 ns, which occur only during acquisition, were not simulated.
