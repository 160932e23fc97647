# tile_divider: switched ring capacitance stopped the ring

To widen the tuning span, range1 was made to add a 3.6 um MIM capacitor to each ring node through a 4 um PMOS switch, with range0 scaling the DAC. With the capacitors switched in (ranges 0 and 1) the ring did not start at any code or corner, and its swing stayed at a few mV (runs s1typical, s1slow and s1fast), while ranges 2 and 3 ran normally. The ranges are now set by the DAC scale alone, and the ring capacitance is fixed.
