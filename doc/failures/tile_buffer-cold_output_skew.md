# tile_buffer: output stage outside the duty loop at the cold crossing

The duty loop averages ck and ck_b, so the NAND and the output driver sit outside it. At typical, fast and slow the nominal duty stays within 0.4% of 50%, but at slow_cold it is 48.46 to 49.14% (run nom_slow_cold). More loop gain made it worse, 47.9 to 48.6% with a wider auxiliary pair (run aw6_sc) and 47.8 to 48.3% with an lvt pair (run lvt_sc), so the error comes from the stages after the sense point.

Moving the sense point to clk, with switches that held the averages while the output was disabled, deadlocked at typical. clk_i never toggled after start-up (run B_t), because held averages can pin the amplifier at one rail, and a static ck can no longer load the enable.

A loop that averaged clk and its complement while enabled, and ck and ck_b while disabled, stayed closed and gave 49.40 to 49.90% at slow_cold (run C_sc). Under mismatch at slow, however, its 16 samples spread from 49.08 to 52.11% (run finalC16), against 49.04 to 51.24% for the loop on ck (run final16). The small complement inverter and the switches add their own mismatch inside the loop. The loop on ck is kept, and the slow_cold duty is still open.

The crossings sweep on the current circuit gives the same 48.46% at 720 MHz and 48.59% at 480 MHz on clk_i (run crossings_v2, schematic). In the same bench at slow_cold with the internal nodes measured (run cross_diag/buffer), ck runs at 49.14% (480 MHz) and 49.31% (720 MHz), so the loop's residual and the stages after its sense point each take about half of the error. Note that the bench drives ib_tbuf with an ideal 10 uA, whereas the bias block gives 6.78 uA at slow_cold (run crossings_v2, bias_startup).
