# Carry steps over 5% at fast_passives_high

The first set of non-binary bits was 2.1, 4.2, 9.2 and 18.5 fF. It kept every step under 4.8% at typical, slow, fast and slow_cold, but at fast_passives_high the step from band 3 to band 4 was 6.3% (879 to 827 MHz) and from band 1 to band 2 was 5.7% (969 to 917 MHz), run t6_fast_passives_high.

That crossing puts ff devices at -40 C, which give the least fixed node capacitance, beside MIM at its high corner, so each carry step is the largest fraction of the node there. Bits 1 to 3 went down to 3.8, 7.9 and 16.5 fF. The largest step at fast_passives_high is now 4.9% (t7_fast_passives_high).
