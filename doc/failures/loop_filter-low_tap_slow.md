# Low preset tap below 0.6 V at the slow corner

With R_g at 9.5 kohm (I_g*R_g of 0.19 V at typical), loop_filter_preset at the slow corner put the low tap at 0.591 V, below the 0.60 V edge of the control window.
The middle tap is only 0.808 V at 1.71 V, and the high resistor corner stretches R_g by about 20%, so the offset grew to 0.217 V. In the PLL the bias block also delivers about 10.8 uA at slow instead of 10 uA, which adds another 8%.
R_g was cut first to 8.25 kohm, which left the low tap at 0.601 V at slow when fed from the bias block, and then to 7.9 kohm (0.16 V at typical). The low tap is now 0.626 V at slow with the 10 uA bench source and 0.610 V with the bias block, and the high tap is 1.020 V at fast.
