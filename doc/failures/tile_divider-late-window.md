# tile_divider: gating window late by a quarter period

The first CMOS copy of Q was a five-transistor comparator with a 19 uA tail, and it lagged Q by 310 to 520 ps, 65 to 108 degrees at 576 MHz. Injections then landed 77 and 140 degrees after the falling I crossing (run M, injection phases 257 and 320 degrees), on the plateau, and divide-by 5/3 never locked while divide-by 3/2 locked 30 codes below its free-running code. The comparator tails now carry four times the DAC current, and the window is the AND of CMOS copies of I and Q, which is 90 degrees wide and 45 degrees early, so the comparator delay centres it on the crossing (window centre 198 degrees in run Z3).
