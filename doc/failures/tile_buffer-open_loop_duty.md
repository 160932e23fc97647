# tile_buffer: open-loop channel misses the duty row under mismatch

The open-loop channel had two mirror-loaded amplifiers with swapped inputs, inverters, a cross-coupled inverter pair between the two phases and a sized NAND and driver. Nominal duty was 49.5 to 50.0% at typical (run t1), but the 16 mismatch samples at slow spread from 46.2 to 51.0% at 0.5 V differential swing, with a standard deviation of 1.2% on clk_i and 1.3% on clk_q (run mc16). The input-referred offset of one amplifier was 8.4 mV rms over eight samples (run d6_V0_1 to d6_V0_8), and 1% of duty costs only 7.9 mV at this swing. Lowering the offset enough by area alone would have tripled the load on the ring. Widening the cross-coupled pair removed only part of the systematic skew (2.8% down to 1.5%) and raised the power to 1.42 mW (runs d2 and cc3).

Each channel now has one amplifier and a duty loop. RC averages of the clock and its complement drive an auxiliary pair in the amplifier, which cancels the amplifier offset and the skew of the stages after it.
