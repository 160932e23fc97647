# A lower VCO gain moved 960 MHz out of bands 4 to 27

With half the V-to-I current mirrored into vbn, as in the sixteen-band VCO, and the floor raised to keep the centre, the gain at 960 MHz fell to about 230 MHz/V. 960 MHz then fell in band 3 at slow and slow and cold and in band 28 at fast, outside bands 4 to 27, and the ring's frequency at a fixed band and vctrl fell with temperature (4.4% from -40 to 125 C at typical), so the band chosen at slow needed 0.599 V at -40 C (run r7_v6).

The V-to-I share was kept and raised instead: about the whole V-to-I current is now mirrored into vbn, and the gain at 960 MHz is 288 to 323 MHz/V at the three corners and 239 to 334 MHz/V at the two crossings (runs blk_vco_tuning_*). The charge pump was scaled to 0.72 of the bias core's unit to match, so that the GAIN rule picks cp_code 1 to 5 at the corners and the bandwidth stays at 1.27 to 1.41 MHz (runs gain2).
