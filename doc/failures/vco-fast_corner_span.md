# VCO fast corner at the edge of the band span

After the typical corner was centred with band 7 at 960 MHz, the fast corner (ff, 1.89 V, -40 C) reached only 960.0 MHz in band 15 at vctrl 0.6 V, so 960 MHz was on the edge of the control window. The fast corner runs 24% to 36% above typical while the slow corner runs only 5% to 12% below, because the small MIM units lose about a quarter of their capacitance at the low cap corner (the edge bias dominates at 1 um) and the swing drops by 10%. The unit was widened from 1.0 to 1.04 um and the floor current retrimmed so that band 7 still runs at 960 MHz at typical. Band 15 at fast now reaches 960 MHz at vctrl 0.71 V. This is a partial fix, because at fast 960 MHz sits 0.18 V below the 0.47 vdd middle tap, more than the 0.13 V band residual that the plan allows.
