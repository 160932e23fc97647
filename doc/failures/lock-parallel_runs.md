# Lock bench: a second ngspice run on a busy machine

**Seen.** The first `.ci/run` that held the lock bench's twelve points took 6325 s on 8 cores,
against 2898 s for the sign-off run ci_tile before the lock bench. The lock bench's own processes
held two to four ngspice runs each at once: its second ratio's placement and its centre-lock
runs started beside the first on every machine state. With eight bench runs at once that kept
well over eight ngspice runs on the 8 cores, and every bench's CPU per simulated nanosecond rose
with it: in development runs at a load of 13 to 20 on this machine the loop bench at typical
spent 2978 s and the runt bench at slow 5062 s of ngspice CPU (runs v/loop_typ and v/runt_slow,
schematic), against 1098 and 1159 s in ci_tile. How much of the 6325 s came from the lock bench's
runs alone was not measured.

**Cause.** run_lock and placed_tiles mapped their calls over a pool of two threads directly,
while every other bench starts a second run only on a free core (simulate_all, core_free).

**Fix.** spice.free_map runs a bench's calls as simulate_all runs its decks: up to two at a time,
the second only while the load average leaves a core free. simulate_all now uses it, and the
lock bench maps its placements, centre-lock runs and revised centres through it. The results do
not depend on it.
