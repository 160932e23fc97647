# Deck title tripped the error check

The PFD pulse deck was titled "pfd pulse at zero phase error". The run helper fails any deck whose log holds the word error, and ngspice echoes the title, so the pump estimate stopped with no fault in the run (run folder dev, typical). The deck is now titled "pfd pulse with aligned inputs".
