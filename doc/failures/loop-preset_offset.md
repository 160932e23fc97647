# Loop: preset control voltage 1.26 MHz off in the loop at slow

The first two-run loop bench preset vctrl at the voltage where the ring's own bench (VCO, CML-to-CMOS buffer, feedback divider and 115 fF) gave 960 MHz. At the slow corner the whole loop then ran fast: the feedback came 25 ps earlier every reference cycle at first, and the largest offset over the 10 cycles in lock was 153 ps against the 100 ps row (development run loop_slow, static offset -93 ps, residual 0.77 MHz). A run with the detector held measured the feedback at 1.257 MHz above 960 MHz at that preset (run al_slow), about 6.5 mV of control voltage at 194 MHz/V. The ring bench and the loop differ only in the ring's surroundings. The bench now measures the feedback frequency in a first held run, corrects the preset through the tuning curve's slope, and aligns the reference in a second held run; after the correction the held loop ran 0.027 MHz below 960 MHz (run al_slow). The model's oscillator takes the measured offset, so the comparison with the model is unchanged.

A later 150 ns ring run at band 4 and 0.8081 V at slow rose from 961.8 MHz around 21 ns to 962.65 MHz at 146 ns and was still rising (run free/v4). The floor current's filter, set well below the loop bandwidth, starts from the stopped ring's operating point and follows the running ring only over microseconds, so the 40 ns tuning runs read the ring slow. That is the likely cause of the offset; it was not confirmed by a run long enough to settle the filter, and the correction by the held run stays.
