# VCO tails split into floor and tuned halves moved the current

To filter the floor diode as well as the bias, each stage tail and the replica tail were split into a floor part on a filtered gate and a tuned part on vbn, with the floor diode and the vbn diode sized for the same ratio to their tails. The supply current noise at 1 MHz fell from 0.363 to 0.207 nA/√Hz at typical, but the ring's supply current at the balanced operating point fell from 1.032 mA to 0.936 mA (run folder split_typical). With fingers sized so that each diode kept its old current density it was still 0.957 mA (run folder split2_typical).

The tails do not work as mirrors. At the balanced operating point vbn sits at 0.915 V and the tail node at 0.206 V, so the tails are in triode and their current follows the gate voltage, not a ratio. Two gates at different voltages cannot give the same current as one, and the gap changes with vctrl, so the tuning curve would move.

The tails stay on one gate, and the filter sits on the floor mirror's gate in the PMOS domain instead. The vbn diode and the replica tail remain unfiltered.
