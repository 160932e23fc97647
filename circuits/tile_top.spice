* Tile clock divider
.subckt tile_top clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en
+ out_en cal_en settle ib_tile ib_tbuf clk_i clk_q cal_clk vdd vss

* Lock the quadrature ring
xdiv clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle
+ ib_tile ip in qp qn vdd vss tile_divider

* Buffer the outputs and prescale for calibration
xbuf ip in qp qn out_en ib_tbuf clk_i clk_q vdd vss tile_buffer
xpre clk_i cal_en cal_clk vdd vss prescaler
.ends tile_top
