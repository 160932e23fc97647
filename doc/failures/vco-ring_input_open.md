# VCO first stage driven from undriven nodes

In the first netlist the first stage took its inputs from s3p and s3n, while the third stage drove outp and outn, so nothing drove the first stage. At typical ngspice reported a singular matrix at xvco.s3p, gmin and source stepping both failed, and outp sat flat at 1.68 V with no period found at any band. The first stage now takes outp and outn, which closes the ring, and it oscillated on the next run (2.0 GHz at band 0 with the early sizes).
