# VCO band unit too large for 5% steps

With 1.2 um by 1.2 um units on the original light ring nodes, band 0 ran at 2010 MHz and band 8 at 1104 MHz at typical, so one unit moved the frequency by more than 5% near band 0. The unit was 10% of the fixed node capacitance, and with binary weights the first step is the largest. The unit went down to about 1 um by 1 um and the wider loads added fixed capacitance, which gives a 4.8% step at band 0 and a band 0 to band 15 ratio of 1.79 at typical.
