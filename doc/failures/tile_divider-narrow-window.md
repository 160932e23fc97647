# tile_divider: a 45-degree window locked too narrowly at slow and fast

The window that opened while Q was positive and I above Q (45 degrees of I, carried onto the falling I crossing by the comparator delay) was meant to centre the locking range on the free-running frequency. It did not, because a short across I only ever advances this ring, and it took too little injection: at the slow corner 5/3 locked over 0.6 MHz, 0.7 codes (run tile_lock-slow-5_3-c), and at the fast corner a 5/3 lock run at range 0 code 178 settled on 640 MHz, the 3/2 mode (run lk_fast). With the first design's window, the AND of comparator copies of I and Q with their 3 um to 2 um offset, and the comparator tails at 1.3 ring tails, the same ring and DAC lock at 5/3 over 10.3 MHz at slow (range 2 code 133) and 11.7 MHz at fast (range 1 code 90), from the beat at a clock 15 MHz below free-running (runs hyb_slow and hyb_fast). The range centre sits 9 to 11 MHz above the free-running frequency, so the calibration rule's centring is what places the code. The wider window is kept, and inj_en is raised 10 ns after the ring starts in every bench, as calibration does.
