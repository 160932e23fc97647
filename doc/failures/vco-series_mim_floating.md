# Series MIM pair left a floating node

The smallest band bit was first built from two 1.3 um MIM plates in series, which gives a 2.1 fF step with less edge spread than a single plate of that value. At typical the operating point failed after gmin and source stepping and the transient did not finish, and at slow each 40 ns transient took about a minute instead of a few seconds (r_v5_typical, r_v5_slow).

The node between the two plates had no DC path at all. The second plate now sits from the switch node to vss. The switch node keeps its junction to ground, and the on-off step is still 2.1 fF.
