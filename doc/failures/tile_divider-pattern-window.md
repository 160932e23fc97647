# tile_divider: lock check that missed a locked tile

The first lock bench timed 16 tile cycles and read 576.06 and 576.02 MHz for a tile that a phase plot showed locked within 41 ns (runs R2 and L1). At divide-by 5/3 the injection pattern repeats every 3 tile cycles and at 3/2 every 2, so a 16-cycle window carries part of a pattern of deterministic jitter. The bench now times 18 cycles, a multiple of both, and a locked tile reads 575.998 MHz in both windows.
