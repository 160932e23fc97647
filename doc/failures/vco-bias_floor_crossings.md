# VCO floor follows the bias current at the crossings

With the bias block in the bench, band 7 at the middle tap ran at 977 MHz at typical but at 572 MHz at slow_cold and 1642 MHz at fast_hot (run folders r_b7_typical, r_b7_slow_cold, r_b7_fast_hot). The bias delivered 7.0 uA on ib_vco at slow_cold, 6.5 uA at fast_passives_high, 16.0 uA at fast_hot and 18.4 uA at slow_passives_low, against 10.0 to 11.1 uA at the three signed-off corners (r_bias_<corner>).

The floor is 3.5 times ib and carries seven eighths of the tail current. The beta multiplier's current goes as 1/(mobility times R squared). At the signed-off corners the resistor and temperature shifts cancel, but each crossing pairs a resistor corner with a temperature that adds to it, so the ring sees a 2.8x spread of tail current.

This is not fixed. Runs of the ring alone at a fixed tail current (r_ring_<corner>, r_rL0.5_<corner>) show that a floor derived from a poly resistor, either V/R or the replica swing over R, would still leave about 1.7x between the crossings, because the resistor and MIM corners move together in every crossing. That estimate comes from fitting those runs, not from a built circuit. The crossings need a floor reference that does not follow the beta multiplier, or a bias block whose output does not depend on R squared.

With ib held at 10 uA instead, band 0 still ran at only 883 MHz at slow_cold, while fast_hot put 960 MHz in band 11 (i10_slow_cold, i10_fast_hot, with the 2.1, 4.2, 9.2 and 18.5 fF bits). So slow_cold is short of speed in the ring itself as well, from the large replica swing of ss devices at -40 C.
