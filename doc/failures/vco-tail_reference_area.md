# Larger vbn reference devices cut the flicker but moved the fast corner

At slow the supply current noise at 1 MHz came 68% from the vbn diode and 25% from the replica tail (contrib before_slow). Those two, the V-to-I mirror pair and the floor mirror pair, were all made three times wider and three times longer, which gives nine times the gate area. At a fixed W/L the longer diode ran about 74 mV low at slow, so the diode width went down to 4.37 um and the replica tail to 8.26 um. That put vbn at 0.935 V against 0.936 V and vbp at 0.529 V against 0.528 V at the balanced point (contrib k3t3_slow).

At slow in band 4 the phase noise fell from -77.5 to -82.1 dBc/Hz at 1 MHz and from -103.1 to -105.4 dBc/Hz at 10 MHz (window_before_slow, window_area_slow, each at its own control voltage for 960 MHz). The phase noise integrated from 1 to 24 MHz fell to 0.40 of its old value. Scaled from 40.8 ps, the VCO share of the jitter at 720 MHz comes to about 26 ps and the total to about 30 ps, against the 12 ps limit. These figures are estimates from device noise and simulated sensitivities. The model's own fit of the supply noise, from 1 kHz to 1 MHz, failed on the new spectrum with a negative white term. Below the floor filter's corner the bias noise falls faster than 1/f, and once the vbn devices are quieter it sets the low end of the fit. Both versions were therefore fitted from 100 kHz to 10 MHz. Read straight off the spectrum, without a fit, the figures agree within 0.3 dB.

The tuning held at slow. Band 4 ran at 955 MHz at the middle tap against 961 MHz, 960 MHz locked at 0.826 V against 0.799 V, and the largest step stayed at 3.7% (tune_before_slow, tune_area_slow). At typical and fast the ring slowed. Band 0 fell by 5.5% at typical and by 14.5% at fast, and 960 MHz moved from band 5 to band 3 at typical and from band 12 to band 5 at fast, at 0.854 V and 0.880 V (tune_area_typical, tune_area_fast). The largest step was 3.5% at typical and 3.4% at fast. The ring's supply power at the middle tap fell by 0.5% at slow, 4.8% at typical and 9.6% at fast, band for band.

The long diode no longer tracks the 0.5 um stage tails that it biases, because its threshold follows process and temperature differently. At fast, at the same control voltage, vbn sat at 0.891 V against 0.908 V and the replica tail carried 81.9 uA against 86.6 uA (contrib before_fast, area_fast). A stack of 0.5 um segments, three in series and three in parallel, was tried at the balanced point only. Before any trim it raised vbn by 29 mV at slow and by 13 mV at fast (contrib s3_slow, s3_fast), so it tracks no better. Area does not lower the white noise of the diode and the tails, which sets the spectrum above about 3 MHz. At 10 MHz the supply noise fell only from 0.139 to 0.096 nA/√Hz.

The netlist keeps the original sizes. The jitter row would still be far from its limit, typical would sit one band from the edge of the allowed range, and the crossings were not run with the new sizes.
