# Open band nodes settled after the ring started

With 0.1 Mohm res_high_po bleeds from each open switch's node to vss, as in the sixteen-band VCO, the 32-band ring at slow (band 6, 0.765 V) ran at 961.8 MHz 10 ns after its start and settled to 959.5 MHz by about 50 ns (run early/base, VCO, bias and CML buffer). The loop bench aligns the ring over its first 75 ns, so the loop started 0.5 MHz slow at the release, and the phase error rose from 23 to 93 ps over 200 ns before the loop pulled it back (runs loop1/slow and notile, with and without the tile). Lock error and deterministic jitter at slow came to 92.9 and 37.7 ps against 46.3 and 20.1 ps before.

The bits of the new band array are up to 75 fF of MIM on each open node, and the node's level depends on the bleed: bleeds of 20 and 40 kohm on the two largest bits moved band 6 from 959.5 to 1030.9 MHz (run early/bleed). Each open node is now held at vdd by a weak PMOS whose gate is the band bit, which keeps the node's swing above ground. The ring then runs at 967.9 MHz and settles within about 20 ns of its start (run early/pull).
