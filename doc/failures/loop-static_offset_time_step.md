# Loop offset at a quarter of the step moved with the ring, not the pump

A run of the loop bench's transistor deck at a 5.2 ps maximum step, against the bench's 20.8 ps,
looked as if the static offset were not converged in the time step. On the tree of commit d6134c6 (the pump on the ring current, before its second diode) at slow, the deck
of run p5_base with only its step changed gave a static offset of -45.0 ps over the 20-cycle
window, moving from -70.8 to -22.1 ps, and a lock error of 70.8 ps (run loop_q_only, schematic).
Its feedback came 37.5 ps before the reference at the release, where the bench had placed it
33.1 ps after, so the bench's release check would have stopped that run.

The detector and pump are not the cause. The settling run, which has the PFD, pump and filter on
transistors, settles to 33.10 ps at its 20 ps step (run p5_base) and to 33.24 ps at 5.2 ps (run
s_q, schematic). The ring is. The PLL blocks alone at the preset ran clk960 at 960.01 MHz at
20.8 ps and at 961.17 MHz at 5.2 ps (runs va_b and va_q, schematic). The trapezoidal rule
lengthens an oscillator's period by about (2π/50)²/12, or 0.13%, at 50 points a cycle, and the
ring runs at the maximum step between its edges. The preset from the alignment at 20.8 ps
therefore left the quarter-step loop 1.16 MHz fast, and its window held the loop's pull-in from
that frequency step.

The alignment, the settling run and the transistor run now take their step from the bench. The
quarter-step bench (`python3 benches/pll.py quarter`, benches/loop_fine.toml) runs all three at a
quarter of it, and `make loop-fine` runs it beside the loop bench at slow and fails when their
static offsets or lock errors differ by more than 10 ps. Every bench now also prints the ngspice
CPU of each kind of deck (cpu_loop_s, cpu_settling_s and the others). With the alignment at the
loop's own step, the two benches agree within 1.1 ps in static offset and 0.6 ps in lock error.

| run (schematic, slow) | step | static offset | lock error | settling static | dj_pp (drift) | CPU, loop and settling decks | CPU, bench |
|---|---|---|---|---|---|---|---|
| p5_base, bench before the change | 20.8 ps, settling 20 ps | 49.05 ps | 51.94 ps | 33.10 ps | 23.22 ps (-6.10) | not counted | 895 s |
| p5_fine/step, bench after the change | 20.8 ps, settling 20 ps | 49.05 ps | 51.94 ps | 33.10 ps | 23.22 ps (-6.10) | 375 s, 261 s | 876 s |
| p5_fine/quarter, quarter-step bench | 5.2 ps, settling 5 ps | 50.15 ps | 52.56 ps | 33.26 ps | 23.87 ps (-6.49) | 1214 s, 763 s | 2284 s |
| loop_q_only, p5_base's loop deck alone at 5.2 ps | 5.2 ps, alignment at 20.8 ps | -44.97 ps | 70.80 ps | | 67.44 ps (51.98) | 1211 s | |

The loop bench writes the same decks as before the change, so its figures and its cost per
corner stay as they were. The quarter-step bench costs 2.6 times the loop bench's CPU, and run
p5_quarter, an earlier run of the same decks, gave the same figures.

Forced time points were tried and not kept. A zero-valued PWL source with a corner every 5.2 ps
from 0.5 ns before to 2 ns after each reference edge left the settling run at 33.41 ps (run s_f,
schematic, 758 s of CPU against 731 s for run s_q at 5.2 ps everywhere). In the whole loop at the
bench's step it moved the static offset to 37.68 ps and the lock error to 38.42 ps, 12.5 and
14.1 ps from the quarter-step bench, with the feedback 14.7 ps from its placement at the release
(run loop_f, schematic, 984 s for the transistor deck). The ring runs faster inside the fine
windows, 960.12 MHz before the release against 960.00 MHz without them, so the preset from the
alignment no longer fits. Each corner also restarts the integration at first order with a step
cut to a tenth, so the windows of run s_f hold about four time points per corner.
