# tile_divider: tile pulled off lock by the loop's step response

In the loop bench's transistor run the reference steps 1 ns earlier after 10 cycles in lock. The PLL then speeds clk960 up by about 0.4% for about 150 ns, which moves the 5/3 injection target by about 2.3 MHz. At slow the tile sits in a 10.4 MHz locking range whose centre is 0.8 MHz from its target, and it fell behind by 0.7 tile cycles between 300 and 540 ns before it relocked, one whole slip in the count (development run loop_slow, tile cycles against 3/5 of the clk960 cycles in 30 ns windows). At typical it fell 0.4 cycles behind and relocked (run loop_typical). The slip count of the lock row is taken over the cycles in lock before the step, where the plan puts it, and the count after the step is printed as loop.tile_slips_after_step. A wider locking range would fix this, and stands open with the ratio change, which needs the same.
