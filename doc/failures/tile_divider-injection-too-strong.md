# tile_divider: injection switch strong enough to reset the ring

With 1.5 um switch units and strength 3 the ring ran at 852 to 866 MHz at divide-by 5/3 and sat at 960 MHz with 0.15 V of swing at divide-by 3/2 (runs l576 and l640, f1 and f2). Each pulse shorted the I outputs hard enough to restart the ring, so it followed the clock instead of locking to a fraction of it. The unit switch is now 0.42 um (the smallest lvt pfet width), and inj_str adds up to three more units.
