Lock bench logs for the lock table's tests, each the command.log of one development run of
`benches/divider.py lock` (schematic, before the low-gain sum mirror), with the run folder's path
replaced by RUN: slow.log at slow, 125 C, 1.71 V (run c_slow_125_1.71) and fast_cold.log at
fast, -40 C, 1.89 V (run c_fast_-40_1.89).
