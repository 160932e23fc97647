# charge_pump: one-sided mismatch from the idle lvt switch at ff and 125 C

At fast_hot the block bench gives up/down mismatch of +0.73 to +1.44% at code 4 over 0.60 to 1.10 V, worst at 0.60 V (run crossings_v2, schematic). The bench holds one side on at a time, so the other side's whole current is steered into the dummy node. The replica follower can sink or source only its tail (40 units, about 36 uA), so the dummy rails at 1.64 V with down on and at 0.04 V with up on (run cross_diag/pump, code 4). With down on, yu follows the dummy up, and the idle up switch xp_sw_up (lvt, w=8 l=0.35) then leaks 1.33 uA into vctrl at 0.60 V and 0.84 uA at 1.10 V. That leakage is the whole shortfall of the down current.

With both sides on, the state the loop sees in lock, the dummy stays at vctrl and the net current into vctrl is -35, -118 and -178 nA at 0.60, 0.85 and 1.10 V, a mismatch of -0.04 to -0.20%. The model bench measures the pump the same one-sided way, so its mismatch at this crossing carries the same leakage.

Two fixes are proposed, neither run. The first sizes the follower to hold the dummy against the largest one-sided current (xn_tail m=40 to m=160, xp_amp_d and xp_amp_o w=16 to w=64), which also cures the droop of long acquisition pulses (charge_pump-dummy_droop) at about 0.2 mW more. The second measures the mismatch with both sides on, as the loop sees it, and keeps the one-sided currents for their magnitude.
