# Behavioural loop: feedback edges quantized to the 20 ps step

In the first version of benches/dev/loop_behavioural.sp the edge offsets of the typical run (run behave-typ) jumped by 10 to 15 ps from one reference cycle to the next while the loop settled, for example -14, -11, -27 and -25 ps on four successive edges.
The adc_bridge on the VCO output reports a crossing at the first accepted time point after it, and ngspice took the full 20 ps maximum step across most VCO edges, so each feedback edge was late by a random 0 to 20 ps.
A 1 pF capacitor on the VCO node alone did not shorten those steps inside the loop, and a dense set of d_osc events alone did not either (lock_error_ps = 10.7 with the events only).
Together they fix it: a 1 THz d_osc that runs only in a 1.5 ns window around each nominal feedback edge, plus the 1 pF on the VCO node, hold the step near 1 ps at the crossings, so the edges are placed within about 1.5 ps and lock_error_ps is 3.6 ps against 3.9 ps from the continuous loop model.
The 20 ps maximum step still applies for the rest of each reference cycle, and a 2.5 us run costs about 5 CPU seconds.
