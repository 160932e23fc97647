# Measurement test inputs

pulse.txt, paired.txt and bare.txt are generated: `ngspice -b pulse.sp` in this folder writes all
three. pulse.txt is a normal `wrdata` file, paired.txt is written without `wr_singlescale`, and
bare.txt without `wr_vecnames`.
