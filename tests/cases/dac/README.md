# DAC test inputs

op.log is the log of the held divider's operating-point deck at the typical corner, range 0
code 128 and code 129. op_missing.log is the same log without the second value, as a deck whose
second analysis failed leaves it.
