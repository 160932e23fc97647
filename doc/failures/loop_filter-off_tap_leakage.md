# loop_filter: leakage through the idle tap switches at ff and 125 C

At fast_hot (ff, 1.71 V, 125 C, low passives) the filter leaks 23.8 nA out of vctrl at 0.60 V and 20.2 nA at 1.10 V, against 4.6 nA (run crossings_v2, schematic). An operating point of the filter alone at 0.60 V (run cross_diag/filter) shows where it goes. With every preset off the tap network floats up to 1.56 V, held there by the idle pfets of the divider and the high-tap source, and each pfet half of the three tap switches (xp_tg0 to xp_tg2, w=4 l=0.15) passes 7.9 nA across about 1 V. The lvt nfet halves pass a few fA, because their sources sit at vctrl.

The proposed fix is xp_tg0 to xp_tg2 at w=2 l=0.5. In the same operating point the three then pass 0.24 pA each and the filter leaks 13 pA at 0.60 V. The on-resistance of the longer switches at the high tap and the preset settling with them were not run.
