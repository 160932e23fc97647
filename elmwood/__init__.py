"""elmwood-gate clocking IP: benches, measurements and models."""
