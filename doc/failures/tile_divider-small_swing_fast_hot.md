# tile_divider: small swing at the lowest current at ff and 125 C

At fast_hot the ring at range 0 code 0 oscillates at 392 MHz with 0.473 V of differential swing, and code 32 at 455 MHz with 0.506 V (run crossings_v2, schematic). A single run of that code to 80 ns (run cross_diag/tile) shows the same 0.473 V from 20 to 40, 40 to 60 and 60 to 80 ns, so the ring has settled to a small limit cycle rather than dying away. At the lowest tail current the lvt diode loads set the swing, and at ff and 125 C that is under the 0.5 V differential with which the tile buffer's duty bench drives the buffer. Calibration places 480, 576 and 640 MHz in range 0 there, so the table fails those three targets as well.

The fix is open. Either the tile buffer is shown to hold 50 ± 1.5% from 0.45 V of differential input at every crossing, after which the start threshold follows the buffer's checked input, or the ring's swing at the lowest current is raised, for example by longer diode loads (l=0.5 to 0.7), which also moves every range and needs the span rows rerun. Neither was run.
