# Divide-by-5 start state lost before the first edge

The first start-up run (fb_divider_startup at typical) set only the three flip-flop outputs with
.ic, and dividers started in 101 and 111 showed 000 before any clock edge of the divide-by-5. The
divider itself was not at fault: the bench starts with the divide-by-5 clock high, so every slave
latch is open, and the operating point had put each master at a value that did not match its
output. The slave copied the master at once, so the illegal states were never exercised. Setting
each master node equal to its output in the .ic line makes the start state consistent, and the
run then shows 101 going to 010 and then 100, 111 to 110, and 010 to 100, as designed.
