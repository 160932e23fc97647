# VCO tuning compressed above 1 V

The tuning curves flattened at the top of the control window. At typical band 8 gained 25 MHz from 0.8 to 0.9 V but only 12 MHz from 1.0 to 1.1 V, and band 15 had 88 MHz of fine range, short of the 100 MHz target. The standard-threshold PMOS diode on the V-to-I drain needed 1.31 V at 8 uA, which held the drain near 0.49 V, so the lvt V-to-I device entered triode as vctrl rose. The V-to-I mirrors and the ib mirrors are now pfet_01v8_lvt at 4 um by 1 um and the V-to-I device is 4 um wide, which keeps the drain near 1.05 V and gives 107 MHz of fine range in band 15.
