# Tile: the duty loop's averages held the ring slow for 100 ns after start

At the slow corner the divider bench's free-running reading, eight cycles from the first rise after 12 ns, read range 3 code 214 at 721.0 MHz, while the ring ran at 730.5 MHz from 41 ns on, and code 0 of range 0 at 303.3 MHz against 306.5 MHz from 100 ns on (runs inj/free_check and free/f214, free/f0). Neighbouring codes could read out of order.

Every run starts from the operating point of a stopped ring, where the buffer's clock sits low, so the duty loop's RC averages start at the rails. Through their 40 ns RC they take about 100 ns to reach mid-supply, and meanwhile the buffer's amplifier loads the ring differently. Started at 0.855 V, the averages settled within 16 ns and the ring read 306.2 MHz at code 0 from 16 ns on (run free/f0ic).

Every tile deck now starts the four averages at mid-supply beside the ring's kick, and the free-running reading starts after 20 ns. The wrong reading had made the slow 5/3 centre shift read about 10.6 MHz, of which about 4 MHz came from the early reading. The beat runs of the locking range agreed with direct lock runs once the reading was right: at slow 5/3, range 2 code 121, beats with the target 5, 8 and 15 MHz below the free-running frequency gave 569.5 to 576.9, 571.0 to 576.6 and 569.8 to 577.5 MHz, and lock runs locked at 570.5, 575.5 and 576.5 MHz but not at 569.5 or 577.5 MHz (runs beat/run55_3, beat/run85_3, beat/run, beat/edgesa and beat/edgesb).
