# Ring current leaves a wide process spread for the bands

A Vgs-over-R current holds the ring's frequency over temperature far better than the constant-gm core, but it follows the resistor corner and not the devices. With the sixteen-band VCO, band 7 at the middle tap ran at 651 MHz at slow and -40 C and at 1221 MHz at fast (-40 C, 1.89 V), a ratio of 1.87, where 16 bands of at most 5% cover 1.71 between bands 2 and 13 (run r4 with the first ring current). At a fixed 10 uA the same ratio was 1.50 at 27 C (run r1), and at -40 C the 0.5 um threshold differs by only 30 mV between ss and ff in these models, so the reference device cannot make up the resistor's 14%. A reference device at the ring's own length (W/L 2/0.5) made it worse, 2.07 (run r4_b05).

The VCO now has 32 binary bands of one 4.7 fF unit and more floor current, so 960 MHz lies in band 13 at typical, 6 at slow, 25 at fast, 6 at slow and -40 C and 23 at fast, 125 C, 1.71 V (runs blk_vco_tuning_*). A 3 fF unit first put 960 MHz in band 2 at slow once the CML buffer loaded the ring (band bench, run outside sign-off), and a smaller unit cannot cover the spread between bands 4 and 27. The unit sets the largest step, between the lowest bands: 5.8% at typical and 6.7% at slow, over the 5% of the plan (band_step in signoff/pending).
