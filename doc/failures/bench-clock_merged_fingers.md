# Bench clock: the kit inverters' fingers merged into one device a side

The bench clock's taper (an inv_4, an inv_16 and two inv_16 side by side) holds 104 transistors,
because the kit's cell netlists list every finger as an instance of its own: about a fifth of a
tile deck's devices. Written as one nfet and one pfet a stage with m=4, 16 and 32 at the cells'
finger sizes, a beat run at ff, 1.71 V, 125 C gave the same edges to 2e-16 s for 10% less CPU.

In the lock bench at that point (run k_lock_f_125_171, first try) the centre-lock run of ratio 2
at range 0 code 43 then gave no tile clock at all, where the same deck with the kit cells locked
at 150 ns (run lock_f_125_171). Its duty loop's average node avg_n of channel I left its initial
0.855 V at the first time point and ran to 25 V in 18 ps and 500 V in 34 ns; the operating
points of both decks agree to 1e-10 V, so the run-away starts in the first transient steps, not
in the operating point. The cause was not found. The taper keeps the kit cells, and the benches
save CPU with the KLU solver alone, which gave the same edges as the default solver (to 4e-16 s
in this same centre-lock deck, run prof3, and in a beat and a capture run at ss).
