# tile_divider: a stronger injection does not rescue the slow corner

At the slow corner the divider was calibrated at inj_str 0 to 3 by the calibration rule, with each locking range taken from one beat run. The ranges below were measured again at the centred 5/3 code (runs inj/r5_3_s0 to inj/r5_3_s3). The 4/3 ranges are at range 3 code 196, the strength-0 centred code, which was not moved with strength (run inj/r4_3). The TIE is over the last three pattern cycles of a 600 ns run at exactly 960 MHz (run inj/tie). It matched the three pattern cycles ending at 450 ns to within 0.01 ps, so the phase had settled. The kick is the largest of 16 pulse positions with the ring at 730.7 MHz, range 3 code 214 (runs inj/kick_s0 to inj/kick_s3). The ratio change is the Adler estimate of the model. The 3/2 and 2 entries there come from the earlier slow divider figures, with their widths scaled by the 5/3 width against strength 0.

| inj_str | 5/3 code | 5/3 range, MHz | 5/3 centre less free-running, MHz | 4/3 range, MHz | TIE at 5/3, ps pp | kick, cycle | ratio change, ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 122 | 570.5 to 581.2 | +10.8 | 712.8 to 731.5 | 18.7 | 0.048 | 329 |
| 1 | 113 | 562.4 to 590.2 | +18.2 | 712.4 to 745.8 | 39.7 | 0.094 | 148 |
| 2 | 103 | 554.9 to 599.1 | +26.8 | 720.2 to 756.3 | 65.5 | 0.142 | 117 |
| 3 | 99 | 574.8 to 606.3 | +43.6 | no beat | 109.9 | 0.178 | not estimated |

At strength 2 the 4/3 code 196 no longer locks 720 MHz, so its estimate takes 4/3 as recentred. At strength 3 the 4/3 frequency swung from 710.7 to 787.7 MHz, which is no Adler beat, and two beat runs two codes apart put the 5/3 lower edge at 549.8 and 574.8 MHz. A finer kick sweep at strength 1 with the ring at 719.5 MHz (range 3 code 196, 22 ps steps, run inj/kickfine_s1) peaked at 141 ps, which is 0.101 cycle.

These runs came before the free-running reading was mended (tile_buffer-duty_loop_start.md), so the free-running frequencies and the ranges' low edges read early in each run are low, and the shifts above are too large by about 4 MHz at 5/3. At strength 1, code 113, direct lock runs locked at 565.4 and 579.5 MHz but not at 583.5 or 587.2 MHz, although the beat gave 590.2 MHz as the top (runs inj/edges_s1 and inj/upper_s1), so the beat overstates the range at that strength, where a pulse moves the ring by 0.1 cycle and the tile no longer follows a smooth phase equation. At strength 0 the beat agreed with direct lock runs within 1 MHz once the reading was mended (tile_buffer-duty_loop_start.md). With the direct edges the strength-1 estimate of the ratio change is 183 to 267 ns.

Each pulse only ever advances this ring, and each added unit adds about 60 ps to the largest kick. The range widens with the kick, but so does the correction that the fractional pattern applies every cycle. The deterministic jitter therefore grows with the range, and no strength gives less than strength 0.

No strength meets the ratio change, the 0.1-cycle kick and a smaller deterministic jitter together. Strength 0 misses the ratio change at 329 ns. Strength 1 is at the kick limit and doubles the jitter to 39.7 ps, and its ratio change is not established. Strengths 2 and 3 exceed both the kick limit and the jitter row. The product keeps inj_str 0. Every tile deck now starts the buffer's duty loop settled, and the slow centre shift and ratio change come from the runs after that change.
