# Bench clock too weak for the tile at ss and −40 °C

At ss, 1.71 V, −40 °C no tile ratio locked in the divider bench: every locking range read under
one code and a centred 4/3 code ran at 718.8 MHz with the injection on. The tile's waveforms
showed the pulse shaper's output peaking at 0.51 V, so the NAND3 never pulled the switch gate
below 1.66 V. The shaper itself was not at fault. The benches fed clk960 from one kit inv_4,
whose pull-up is 4 µm of hvt PMOS, into 100 fF of route and the tile. At ss and −40 °C its rise
took about 450 ps, clk960 peaked at 1.32 V before the next fall, the tile's clock inverter only
reached 0.39 V on its low side, and the shaper's three-inverter delay never switched (range 3
code 200, 4/3, run probe_sc, schematic). In the product clk960 comes from the CML-to-CMOS stage,
whose output inverter has 17 µm of standard-threshold pull-up and rises in under 80 ps into
115 fF at slow.

The bench clock now runs 50 Ω into a taper of kit inverters (inv_4, inv_16, then two inv_16 side
by side), which drives clk960 with a 10 to 90% rise of 79 ps at slow and 89 ps at ss, 1.71 V,
−40 °C (runs probe3_slow and probe3_slow_cold, schematic). With it the pulse at ss, 1.71 V,
−40 °C is 296 ps wide at full swing and the switch gate falls to −0.14 V.
