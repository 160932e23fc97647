# tile_divider: window opened after the falling I crossing

The first window aimed at 135 to 225 degrees of I, formed from comparisons of qp with ip and of qp with in. The comparators and the window gate add 40 to 57 degrees at 580 MHz, so the window ran from 192 to 221 or 240 degrees depending on the comparator current (runs wd3 and wd4). It then lay wholly after the crossing, on the side where the phase response rises with phase, and the ring could lock only on the closing edge of the window. The window now compares qp with qn and ip with qp, which marks 90 to 135 degrees, and the same delay carries it to 146 to 214 degrees at 590 MHz and 160 to 216 degrees at 890 MHz (runs wd6 and wd7).
