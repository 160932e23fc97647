# measure: ngspice printed two rows at one time after a breakpoint

The first runt run stopped when the wrdata reader found the time column not strictly increasing at 1 us, where every control input of the tile switched (run runt). ngspice had taken steps of about 1e-18 s after the breakpoint, and with twelve digits they printed as the same time. The reader now keeps the last of rows that print the same time and still fails on a time that goes backwards.
