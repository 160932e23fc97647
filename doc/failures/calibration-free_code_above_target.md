# Calibration: the free-running search kept codes up to one count above the target

The CAL rule's binary search kept each DAC bit whose 384-cycle count was at or below the target. A count is the frequency in MHz rounded down, so a code that runs up to 1 MHz above the target counts the target and was kept. With DAC steps of 0.68 to 0.87 MHz at the slow corner, both codes counted long could then lie above the target. On the logic bench's model of the slow corner, 4/3 took code 198 (0.88 MHz above 720 MHz) as its free-running code where code 197 runs 0.20 MHz above, and ratio 2 took code 131 (0.99 MHz above) where code 130 runs 0.23 MHz above. The stored codes were not affected, because they are the centres of the measured locking ranges, but the search for the first locking code started a code away from the nearest one, and the residual that the design review's fix for the 573.1 and 576.1 MHz pair relies on was not held.

The search now keeps a bit only when its count is below the target, so that the two codes counted long lie on either side of it. The model's rule (elmwood/model/sequence.py) and the logic (rtl/elmwood_calibrate.sv) changed together. The divider, duty and runt benches pass frequencies to the rule, not rounded counts, so their codes change only where a code runs exactly on a target.
