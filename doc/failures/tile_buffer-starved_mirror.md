# tile_buffer: mirror load too narrow for the tail current

The first channel design had two mirror-loaded amplifiers with 80 uA tails and 3/0.5 um pfet mirrors. At the slow corner the mirror diode needed about 1.3 V of source-gate voltage, so the balanced amplifier output sat near 0.4 V, well below the 0.85 V threshold of the following inverter. The input had to be 106 mV off balance before the chain switched (DC sweep, run diag0), and the duty of two mismatch samples spread from 43.9 to 57.5% (run m1).

The pfet mirror is now 6/0.3 um with a 60 uA tail. The balanced output sits within 6 mV, referred to the input, of the inverter threshold at slow and 8 mV at fast, with a small-signal gain of 25 to 33 (runs dg_6slow and dg_6fast).
