# Narrow VCO loads gave almost no tuning

With 6 um by 0.3 um load halves the replica put vbp at 0.40 V, and the ring swung 1.0 V around a 0.98 V common mode. Band 8 moved only from 1073 to 1130 MHz between vctrl 0.6 and 1.1 V at typical, about 110 MHz/V. The narrow loads ran at a large overdrive, so the swing grew with the tail current and the frequency followed the current only weakly. Widening the halves to 16 um raised vbp to 0.6 V and brought band 8 to 214 MHz/V with the same V-to-I.
