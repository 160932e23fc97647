# tile_divider: code 0 above 480 MHz at the fast corner

With a base current of 12.5 uA in the DAC, code 0 ran at 517 MHz at the fast corner (run tile_free-fast, fmhz_0), so ratio 2 could not be calibrated there. The ring speeds up by about 50% from typical to fast, mostly through the lvt loads at -40 C and the low MIM corner. The base is now 10 uA, which leaves code 255 above 720 MHz at the slow corner (764.7 MHz).
