# Frequency sensitivity to tail current printed with the wrong sign

The first VCO run at typical (run folder run-typical) printed df/dI of -0.677 MHz/uA, although the period fell from 1062.0 ps to 1056.0 ps when vctrl rose by 20 mV and the supply current rose by 8 uA. The supply current was negated twice, once by a sign flip meant for a source pointing the other way. Only the square of the sensitivity enters the frequency noise, so the figures were right. The flip is gone and the sensitivity now prints as +0.677 MHz/uA.
