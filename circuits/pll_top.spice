* 960 MHz PLL
.subckt pll_top ref pfd_hold band0 band1 band2 band3 band4 cp0 cp1 cp2 preset0 preset1 preset2
+ fb clk960 ib_tile ib_tbuf vdd vss

* bias for the PLL and one tile
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd vss bias

* detector, pump and filter
xpfd ref fb pfd_hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp0 cp1 cp2 ib_cp vctrl vdd vss charge_pump
xfilter vctrl preset0 preset1 preset2 ib_flt vdd vss loop_filter

* ring, output buffer and feedback divider
xvco vctrl band0 band1 band2 band3 band4 ib_vco ringp ringn vdd vss vco
xbuf ringp ringn ib_cml clk960 vdd vss cml2cmos
xdiv clk960 fb vdd vss fb_divider
.ends pll_top
