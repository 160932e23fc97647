# White and flicker fit missed the tail and pump spectra

The first fit of the VCO supply-current noise to white plus flicker over 1 kHz to 100 MHz missed the spectrum by a factor of 4.5 at typical (run folder dev). The charge pump's output noise with both sides on missed by a factor of 4.2 in the same folder. Neither spectrum has a white floor in that band. The tail noise falls from 0.73 nA/sqrt(Hz) at 1 MHz to 0.15 nA/sqrt(Hz) at 100 MHz behind the bias block's pole, and the pump noise rolls off above about 10 MHz behind its bias decoupling. The off-state pump noise rises with frequency, since it leaks only through the switch capacitance.

The tail fit now stops at 1 MHz and the pump fit at 10 MHz, both of which overstate the noise beyond. The off-state pump noise is dropped when it stays under 1% of the on state, which it does by six orders of magnitude at 1 MHz.
