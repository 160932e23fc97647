# Edge jitter counted nodes off the signal path

The first reference estimate counted every PFD node that crossed its midpoint between the source edge and the rising edge of up. At typical (run folder dev) it gave 1510 fs rms, of which 1449 fs came from and_mid, the middle of the NAND stack, and 341 fs from the pass-gate branch that drives upb. The stack node crosses with almost no charging current, so its charge noise turns into a large time error, yet it drives no gate and its timing never reaches up. The pass-gate branch runs beside the path to up rather than on it.

A stage now has to lie on a path from the launching node to the output in which each node drives the next through a transistor gate or a resistor, found from the netlists. The reference estimate fell to 254 fs rms with the same run.
