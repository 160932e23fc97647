# tile_divider: DAC unit too small for a monotonic segment boundary

With unit cells of 1 um by 2 um, one mismatch sample at the slow corner (seed 2, run tile_dac-slow-s2) lost current from code 239 to 240, a step of -0.039 uA in the range 3 tail against 0.249 uA for the nominal sample, and nearly lost it from 15 to 16 (0.056 uA). Each of these steps swaps 15 LSB units for one 16-unit segment, so the step is one unit less the mismatch between 31 units, and the 2 um2 units left too little margin. The units are now 2 um by 4 um, the same W/L at four times the area, and six samples at the slow corner (seeds 1 to 6) step by 0.16 to 0.51 uA of DAC current at codes 15/16, 127/128 and 239/240.
