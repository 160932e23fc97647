# Ring current cell without room for its PMOS mirror

The first ring-current cell (Vgs of an nfet_01v8 over 70 kohm of res_high_po, a follower, and a 1:1 mirror of plain pfet_01v8 devices at W/L 16/2) settled in a wrong state at every corner. At typical its follower's drain sat at 0.60 V, the PMOS diode at a source-gate voltage of 1.20 V (its threshold was 1.05 V at that length), and the reference device carried 1.5 uA against 8.5 uA in the resistor, so its drain was pulled to the supply and the mirror ran in triode (run r3, .op at 27 C). Over -40 to 125 C the cell's output rose from 0.06 to 9.3 uA, which is the opposite of the intended coefficient.

The cell needs the supply to hold a PMOS diode, the follower's drain-source voltage and the reference Vgs at 1.71 V and -40 C. The mirror is now pfet_01v8_lvt at W/L 16/2, and the reference device is wide (W/L 48/4) so that it runs in weak inversion at about 0.55 V. The cell then gives 7.2 to 11.2 uA at every corner and crossing (run su2 with the final netlist).
