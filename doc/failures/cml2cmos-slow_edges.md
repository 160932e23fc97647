# CML-to-CMOS output edges too slow into 115 fF

The first inverter chain ended in a 3 um nfet and a 7.5 um pfet, and the rise time (20-80%) into 115 fF was 125 ps at typical with the vco at 966 MHz. A 5 um and 14 um final stage met 80 ps at typical (72 ps rise) but gave 85 ps rise and 87 ps fall at the slow corner. The chain is now 0.8/2.2, 2.2/6 and 6.5/17 um, which gives 73 ps rise and 70 ps fall at slow for 0.76 mW.
