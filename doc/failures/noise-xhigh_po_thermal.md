# ngspice gives res_xhigh_po no thermal noise

The tile's reference filter is a 15 MΩ res_xhigh_po. In a .noise run it showed 2.1 nV/√Hz where
4kTR gives 611 nV/√Hz: the kit's model makes the resistor's body a voltage-dependent behavioural
element, which ngspice treats as noiseless. The model's .noise deck for the tile reference
measures each such resistor's value on a replica and places a 4kT/R noise current across its
ends, which leaves the operating point and the filter's response unchanged (elmwood/blocknoise.py,
checked against a 15 MΩ, 21.5 pF case in tests/cases/noise). The tile buffer's averaging
resistors are the same model and their thermal noise is not counted.
