# Ring current stayed off after the supply ramp

The ring-current cell has a second operating point with no current. Its first start-up was a 15 nA copy of the core's PMOS current into ry. With 2 pF on ry that lifts the node by about 15 mV in 2 us, and the cell stayed off at every corner and crossing: 1 to 2 nA on the VCO floor 2 us after the ramp (run su2_c2).

A sensed start-up replaced it. An NMOS copy of the core's current (about 1.2 uA) pulls node rk low while the cell is off, and a PMOS at W/L 1/1 with its gate on rk then lifts ry hard. Once the cell runs, its own 10 uA copy holds rk at the supply and the kick is off. The cell starts at all seven corners and crossings from a 1 us ramp (run su2).
