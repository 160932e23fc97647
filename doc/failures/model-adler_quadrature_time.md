# Adler settling too slow by quadrature

The first `settling_time` integrated dphase / rate numerically. One ratio change over 360 starting phases took 1.07 s, so the twelve changes of `worst_ratio_change` took about 13 s against 20 s for the whole model test suite (run folder model).

The cause is the adaptive quadrature, which needs hundreds of evaluations near the unstable phase, where the rate is close to zero.

The time now comes from the closed form of the Adler equation, with u = tan(phase / 2) and partial fractions, written so that it stays continuous where the phase passes 180 deg. Over 300 random detunings and starting phases it matched the quadrature within 1.4e-13 relative, and one ratio change takes 4 ms. The tests check it against the zero-detuning closed form and against a direct ODE solution at six detuned cases.
