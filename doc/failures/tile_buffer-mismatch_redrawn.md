# tile_buffer: duty bench drew new mismatch at every frequency

The first duty bench stepped the input frequency with alterparam and reset. Every reset parses the kit models again, so the device mismatch was drawn anew for each frequency although the seed was fixed. One seed gave 47.3% at 720 MHz and 53.8 to 57.5% at 640 MHz, which no single circuit can do (run m1).

The bench now runs one transient and steps a phase source through 480, 576, 640 and 720 MHz with continuous phase, so each seed is one circuit at all four frequencies. Seeds 1 and 2 give different duty figures, which shows that the mismatch switch takes effect.
