# Model tests blind below a picosecond

The first version of the model tests passed with the reference noise transfer missing its factor N, so the reference term at the 960 MHz output came out at 1e-15 rad²/Hz where 4e-13 rad²/Hz is right. This was seen in run folder model, where the suite ran against copies of the package with one line changed at a time: 3 of 26 changed versions passed, and this one should have failed two tests.

The cause is that `pytest.approx` adds an absolute tolerance of 1e-12 to any relative tolerance that is given. Noise densities in rad²/Hz and times in seconds are mostly below 1e-12, so such comparisons pass whatever the value.

The model tests now compare through a wrapper that sets the absolute tolerance to zero unless a test gives one. Tests were added for the other two versions that passed (the filter asymptote inside the VCO phase integral, and a calibration search that keeps a bit only below the target), and for an edge that reaches the PFD during its reset. All 43 changed versions in the final run fail the suite.
