# Calibration: the locking range measured at the free-running code misplaced the 4/3 centre

The bench's calibration predicted which codes lock from one beat run at the free-running code, moving that range with each code's change of free-running frequency. At the slow corner the 4/3 target lies near the top of range 3, where the range's offset from the free-running frequency changes along the DAC. The predicted centre, code 196, beat between 722 and 731 MHz, and lock_range_4_3 read zero (CI run of the sign-off configuration, divider bench at slow).

Calibration now measures the range again at each predicted centre, up to three times, until the prediction stays within two codes of the code measured. In the first run with this rule the range was measured at codes 214, 196 and 193, and the centre settled on code 193 (run div_slow). Its first lock check failed by 0.056 MHz in the first window. The tile had started near its unstable phase, slipped one cycle between 80 and 110 ns, and was still settling at 150 ns. A run twice as long locked, with a TIE of 9.3 ps peak to peak (run c43). The lock check now runs once more, twice as long, when the first run has not settled, so that a slow start is told from a beat.

With the free-running reading mended as well (tile_buffer-duty_loop_start.md), the slow 4/3 range was measured at codes 197 and 186, 715.4 to 724.6 MHz at code 186, and code 186 locked with 5.4 ps of TIE, 13.1 codes of range (run div_slow2).
