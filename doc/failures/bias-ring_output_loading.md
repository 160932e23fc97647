# Ring current loop rang with the pump's mirrors on rx

When the pump's and the taps' references first moved to the ring current, they were two more
copies of the reference device on its gate, rx, beside the VCO floor's copy. That doubled the gate
capacitance on rx, the pole that the follower drives, and the Vgs loop rang at about 8 MHz after
start-up. At fast the ring current still swung 1.15 uA between 2.5 and 3 us and settled only after
about 5 us, where the netlist before the change held it within 1 nA by 3 us
(benches/blocks/bias_startup.sp run to 10 us, runs bias_startup_long_fast,
bias_startup_wave_fast and bias_startup_long_before_fast, schematic).

The pump and the taps now take the ring current through a second diode. A PMOS copy on rz drives
a diode that matches the reference device, and their mirrors hang on that diode's gate, rc, so rx
carries only the VCO floor's mirror as before. The PMOS copy is 15/16 of the loop's own mirror
because its drain sits about 0.3 V lower, which at full width gave 6.7% more current at
typical. The loop settles within about 2 nA by 3 us at every corner and crossing (runs
bias_startup_long_rc15_CORNER), and ib_cp follows the ring current within −1.9 to +3.1% over the
range (runs btemp_rc_CORNER).
