# Model bench past a band search that found no band

At a crossing where no band brackets 960 MHz at the middle tap, the band search still returned a band, and the model bench went on to interpolate the tuning curve far outside its taps. It printed a locked vctrl of 15.8 V, a pump current of 318593 µA and a phase margin of −2202° before it failed, so the log read like a loop with absurd figures rather than a band table that misses the target (design review, C7).

The cause is that the search compares counts with 512 and keeps the nearer of two bands, which gives an answer whether or not 960 MHz lies between them.

The band search now checks its result before any other run. The chosen band's frequency at the middle tap and that of its neighbour on 960 MHz's side must lie on either side of 960 MHz, and the bench fails at once, naming the end band and its frequency, when 960 MHz lies beyond band 0 or band 15. Where the search ends on an exact count of 512 it skips the neighbour, so that neighbour is measured for the check. The tuning curve also fails before a run when the curve through the taps puts 960 MHz outside the supply. No crossing run has been repeated with the check in place.
