# Tile DAC: a change into range 3 settled too slowly at slow

**Seen.** The divider bench at slow put the tail current 0.863 code from its new setting 20 ns
after change 8, ratio 2 to 3/2 (range 1 code 164 to range 3 code 84), against the 0.25 code
row (run div2_slow, schematic). The four changes into range 3 from another range were 0.47 to
0.86 code out, and the twelve changes came within 0.25 code after 15.0 to 24.9 ns. At typical
the same bench gave 0.023 code (run div2_typical).

**Cause.** The tail current settled as one exponential with a time constant of about 4 ns,
set by the sum diode's conductance against the capacitance it drives. In range 3 only the six
fixed fingers form the diode, 0.54 mS at range 3 code 96 at slow. An AC probe into the sum of the
held DAC at that setting gives 1845 Ω at low frequency and a pole near 40 MHz, so the diode
drives about 2 pF. Three parts of that could go without changing the DAC's current:

- The tail-gate resistor measures about 600 Ω at slow with high passives, not 250 Ω, and in
  series with the 1.1 pF of tail and comparator gates it added about 0.7 ns.
- The 0.2 pF MIM capacitor beside the tail gates added about 0.4 ns.
- An idle sum finger kept its gate on the sum with its drain pulled to vss, so its channel
  stayed on and put about 0.1 pF on the sum in range 3.

The charge sharing of the idle fingers' drains when a range switches is not the cause. Their
drains reach vss or the sum within about 1 ns, and a change out of range 3 settled with the
faster time constant of the larger diode (2.4 ns, range 3 code 96 to range 1 code 158).

**Fix.** The tails and comparator tails now sit on the sum itself, with no resistor or
capacitor between them. Each switched finger keeps its drain switch and has its gate switched
as well. A minimum pass transistor connects the gate to the sum, and a minimum hold transistor
pulls an idle finger's gate to vss. The pass transistor carries no DC current, so the current at
every code and range is unchanged: ranges 0 to 3 at codes 0, 60, 128 and 254 moved by at most
0.0007 code at slow. Moving the switch to the gate alone, without the drain switch, moved range
0 code 254 by 0.44 code and was not kept. The sum diode alone still ramps a change over about
2.5 ns at slow in range 3, which the ring's swing needs after a change into 4/3.

**Result.** Divider bench, schematic, on this circuit:

| figure | slow (run dac_slow) | typical (run dac_typ) | fast (run dac_fast) |
|---|---|---|---|
| DAC error at 20 ns | 0.123 code (change 8) | 0.012 code | 0.003 code |
| DAC error at 50 µs | 0.005 code | 0.009 code | 0.003 code |
| worst settling to 0.25 code | 17.7 ns | 11.1 ns | 8.6 ns |
| start from the gate at vdd | 7.89 µs | 4.09 µs | 2.77 µs |

The scratch runs of the held DAC (folder dac_probe, slow, schematic) gave 0.987 code before the
fix and 0.124 code after it for the step from range 1 code 158 to range 3 code 96. The runt
bench at slow gives a narrowest pulse of 669.9 ps against the 556 ps row, with every change
inside its target's locking range over its last 50 ns (run dac_runt_slow), against 666.8 ps
with the filter in place (run dac_runt_base).
