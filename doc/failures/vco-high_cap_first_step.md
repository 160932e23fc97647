# First band step too large at the high cap corner

With the 0.4 um loads and 1.04 um binary units, band 0 ran at 1136 MHz and band 15 at 603 MHz at slow (r_v3_slow). If the period is taken as linear in capacitance, each unit moved the slow frequency by about 5.9% at band 0. At the high cap corner a 1.04 um plate grows by about 30%, because the edge bias adds to the area term. The 5.5% measured at slow before the load change came from the same cause.

The bits are now 2.1, 3.8, 7.9 and 16.5 fF rather than binary. The least bit is a 1.3 um plate with a shunt plate of the same size, the next is one 1.23 um plate, and the two upper bits are one and two plates of about 1.85 um. The larger plates spread less with the cap corner. The step that follows a carry into bit 2 or bit 3 grows with the total capacitance, so the steps stay under 5% while the span from band 2 to band 13 is wider than with binary units.
