# PFD reset delay line too slow with 0.5 um channels

The first cut of the reset delay used four inverters with 0.5 um channels. In the first pfd_reset
run at typical (run pfd_reset-typical, since overwritten) the line alone measured delay_line_ps = 696, well outside the 150 to 300 ps window, and the minimum up and dn
pulses were about 1.0 ns. The delay of such a chain grows roughly with the square of channel
length, because the drive falls and the gate load of the next stage rises as the channel gets
longer. With 0.2 um channels the line gives 157 ps at fast, 212 ps at typical and 283 ps at slow,
and the minimum pulse is 456 ps at typical.
