# Tile ring did not keep oscillating with its buffer as load

With the bias block, injection off and the tile buffer as load, the tile ring at range 2 decayed at typical (run folder dev). At code 128 the differential swing at ip fell from 0.33 V in the first 4 ns to 0.004 V at 36 ns. Codes 16 and 255 decayed too, to 0.11 V and 0.14 V after 28 ns. Without the buffer the same ring at code 128 grew to a steady 0.32 V by 24 ns, and with the buffer of the previous revision it settled with a 0.32 V swing at ip (run folder tile-headbuf). The new buffer's input stage loads the ring enough to end the oscillation.

The free run now checks that the swing has settled, within 3% from the first to the last cycle of its window, before any kick, so the bench stops with the swing figures instead of fitting a decaying ring. The reworked divider and buffer that followed oscillate in the same bench, and the tile figures come from them.
