# Tile divider: a free-running run at slow and 105 °C gave no clock from a broken operating point

**Seen.** In the divider bench at slow (run div2_slow, schematic) ratio 2's calibrated code,
range 1 code 164, gave no clock at 105 °C, so its temperature hold was not measured. The same
code ran at 125 and 145 °C. Rerun with the ring nodes saved, the ring oscillated at about
470 MHz while clk_i stayed at 0 V.

**Cause.** The free-running deck started from ngspice's operating point, which at that
temperature converged only through dynamic gmin stepping and came out non-physical: the I
channel's ck_b sat at 2.71 V on a 1.71 V supply and its duty-loop average avg_n at −6.7e8 V.
The buffer started from that state and never switched. The circuit was not at fault.

**Fix.** The free-running deck now holds the four duty-loop averages at mid-supply in the
operating point, as the short runs from a kick already did. The same code then reads
471.1 MHz at 105 °C, and the averages moved other readings by under 0.02%.

**The beat deck.** The beat run that reads a locking range started from the same free operating
point. It now holds the four averages at mid-supply too, so that every tile deck starts the
buffer from one state; the runs of the sum path's change (runs sum4_lock and sum4_model) were
made with it.
