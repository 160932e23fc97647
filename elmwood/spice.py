"""ngspice runs for the benches"""

import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_16")
WORKERS = 2


LOAD_POLL = 5


def core_free():
    """Whether the machine has a core free for one more ngspice run. Sixteen runs of one tile
    deck on 8 cores took 1.55 times the CPU of eight (73.7 against 47.6 s each, runs cpu16 and
    cpu8), so a second run only pays where a core would otherwise stand idle, as at the end of a
    sign-off run. The results do not depend on it."""
    return os.getloadavg()[0] + 1 <= (os.cpu_count() or 1)


def free_map(function, items):
    """`function` of each item, in the items' order, up to WORKERS calls at a time, starting
    another beside a running one only on a free core (core_free). A failed call fails the
    whole map."""
    items = list(items)
    results = [None] * len(items)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = {}
        for index, item in enumerate(items):
            while running and (len(running) >= WORKERS or not core_free()):
                done, _ = wait(running, timeout=LOAD_POLL, return_when=FIRST_COMPLETED)
                for future in done:
                    results[running.pop(future)] = future.result()
            running[pool.submit(function, item)] = index
        for future in list(running):
            results[running.pop(future)] = future.result()
    return results


# simulated transistor time, by what a deck holds
ACCOUNTS = {
    "loop": "whole loop",
    "tile": "tile alone",
    "vco": "VCO, divider, detector and pump alone",
    "settling": "settling run (detector, pump and filter)",
    "noise": "noise runs",
    "held": "DAC with the ring held",
}
NOISE_ANALYSIS = re.compile(r"^\s*\.?noise\s", re.IGNORECASE | re.MULTILINE)
KLU_OPTION = re.compile(r"^\s*\.?options?\b.*\bklu\b", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def check_solver(name, deck):
    """Fail a deck that asks for KLU and runs .noise, which KLU breaks."""
    if NOISE_ANALYSIS.search(deck) and KLU_OPTION.search(deck):
        raise RuntimeError(f"{name}: a .noise deck must not use KLU, which breaks .noise")


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n")


def kit_cells(names=KIT_CELLS):
    """Standard cells of the kit that the benches drive clocks with."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = path.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise RuntimeError(f"kit cell {name} not found in {path}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


class Bench:
    """One corner's run folder, header, netlist and ngspice runs"""

    def __init__(self, name):
        missing = [variable for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                             "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(variable)]
        if missing:
            raise RuntimeError(f"environment lacks {', '.join(missing)}")
        self.name = name
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "kit_cells.spice").write_text(kit_cells())
        self.simulated = dict.fromkeys(ACCOUNTS, 0.0)
        self.spent = dict.fromkeys(ACCOUNTS, 0.0)
        self.section_name = None
        self.lock = threading.Lock()

    def say(self, text):
        progress(self.name, text)

    def preamble(self, title, noise=False):
        """The deck's title, includes and options. Transient and operating-point decks use the
        KLU solver, which gave the same edges as the default sparse solver (to 4e-16 s in a
        free-running, a beat, a capture and a centre-lock run at ss and ff) for about 17% less
        CPU; a deck with a .noise analysis (`noise`)
        keeps the default solver, because KLU breaks .noise."""
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuits' / 'pll_top.spice'}",
            f".include {ROOT / 'circuits' / 'tile_top.spice'}",
            ".include kit_cells.spice",
            # The tile DAC's switch stacks leave nodes between two off switches on junction
            # leakage alone, and the first time point of a transient can then fail to converge;
            # 1 Tohm to ground at every node moves the 15 Mohm reference filter by under 20 uV.
            ".options method=trap rshunt=1e12" + ("" if noise else " klu"),
            "vbench vddb 0 {vdd}",
            "rone one vddb 100",
            "rzero zero 0 100",
            "",
        ])

    def simulate(self, name, deck, may_fail=()):
        """Run one deck and return its log. Any ngspice error fails the bench, except a failed
        measure that the caller expects and checks itself."""
        check_solver(name, deck)
        account, seconds = simulated_time(deck, self.section_name)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        returncode, log, cpu = run_ngspice(path)
        if account:
            with self.lock:
                self.simulated[account] += seconds
                self.spent[account] += cpu
        (self.folder / f"{name}.log").write_text(log)
        if returncode != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {returncode}):\n"
                               + "\n".join(log.splitlines()[-15:]))
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE)
                  and "no error" not in line.lower()
                  and not any(re.search(rf"measure\s+{expected}\b", line)
                              for expected in may_fail)]
        if errors:
            raise RuntimeError(f"ngspice reported errors on {name}:\n" + "\n".join(errors[:10]))
        return log

    def simulate_all(self, decks, may_fail=()):
        """Run small decks up to WORKERS at a time, starting another beside a running one only on
        a free core (free_map). A bench of many oscillators in one deck is far slower, because
        every oscillator's edges then limit the common time step."""
        return free_map(lambda item: self.simulate(item[0], item[1], may_fail=may_fail), decks)

    @contextmanager
    def section(self, account):
        """Count every transient run inside the block under one account."""
        if account not in ACCOUNTS:
            raise ValueError(f"unknown account {account!r}")
        self.section_name = account
        try:
            yield
        finally:
            self.section_name = None

    def report_time(self):
        """Print the simulated time and the ngspice CPU of each account, and the whole CPU."""
        for account, seconds in self.simulated.items():
            figure(f"sim_{account}_ns", seconds * 1e9)
        for account, seconds in self.spent.items():
            figure(f"cpu_{account}_s", seconds)
        spent = ", ".join(f"{ACCOUNTS[account]} {seconds * 1e9:.0f} ns in "
                          f"{self.spent[account]:.0f} s"
                          for account, seconds in self.simulated.items() if seconds)
        self.say(f"simulated at corner {self.corner}: {spent or 'no transient'}")
        figure("cpu_s", self.cpu())
        self.say(f"done in {self.cpu():.0f} s of ngspice CPU")

    @staticmethod
    def cpu():
        times = os.times()
        return times.children_user + times.children_system


def run_ngspice(path):
    """Run one deck in its folder; return the exit code, the log (output, then errors) and the
    run's own CPU seconds. The child is reaped here with wait4, because the children's total
    from os.times mixes runs that overlap in simulate_all."""
    with tempfile.TemporaryFile("w+") as output, tempfile.TemporaryFile("w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=errors,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        errors.seek(0)
        log = output.read() + errors.read()
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def measured(log, names):
    """Values of meas and echo results in a log; a missing or failed one fails the bench."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise RuntimeError(f"measure {name} failed")
        values[name] = float(match.group(1))
    return values


def failed(log, name):
    """True when ngspice reports that the measure could not be taken."""
    return bool(re.search(rf"measure\s+{re.escape(name)}\b.*(out of interval|failed)", log,
                          re.IGNORECASE))


def spice_number(text):
    """A SPICE number with an optional scale suffix (20n, 1.5u, 3e-9)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum])?[a-zA-Z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ValueError(f"not a SPICE number: {text!r}") from None
    suffix = (match.group(2) or "").lower()
    return value * (1e6 if suffix == "meg" else SUFFIXES.get(suffix, 1.0))


def instances(deck):
    """Subcircuit names of the deck's top-level instances, with their counts."""
    counts = {}
    depth = 0
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                counts[names[-1]] = counts.get(names[-1], 0) + 1
    return counts


def simulated_time(deck, section=None):
    """The account a deck's transient belongs to, and its simulated time in seconds times the
    number of copies of that block. A deck without a transient costs nothing here."""
    stops = [spice_number(match.group(2)) for match in TRAN.finditer(deck)]
    if not stops:
        return None, 0.0
    held = instances(deck)
    if section:
        return section, sum(stops)
    if held.get("pll_top"):
        return "loop", sum(stops) * held["pll_top"]
    if held.get("tile_top"):
        return "tile", sum(stops) * held["tile_top"]
    if held.get("vco"):
        return "vco", sum(stops) * held["vco"]
    if held.get("charge_pump") and held.get("loop_filter"):
        return "settling", sum(stops)
    if any(held.get(block) for block in ("pfd", "charge_pump", "fb_divider", "cml2cmos")):
        return "vco", sum(stops)
    raise ValueError(f"deck holds no known block for its transient: {sorted(held)}")


def bits(value, width):
    """Instance pins tied to the bench's one and zero nodes, least significant first."""
    return " ".join("one" if value >> bit & 1 else "zero" for bit in range(width))


def clock_source(node, period, delay=0.0, edge=50e-12):
    """Bench clock with real edges: 50 ohm into a taper of kit inverters whose last stage, two
    inv_16 side by side, drives clk960 about as hard as the CML-to-CMOS stage's 17 um output
    inverter (rise under 90 ps into 100 fF at slow, at 125 and -40 C). One inv_4 alone, 4 um of
    hvt pull-up, left clk960 at 1.32 V peak at ss, 1.71 V, -40 C, and the tile's pulse shaper
    never fired there."""
    return "\n".join([
        f"vsrc_{node} src_{node} 0 pulse(0 {{vdd}} {delay:.12g} {edge:.3g} {edge:.3g} "
        f"{period / 2 - edge:.12g} {period:.12g})",
        f"rsrc_{node} src_{node} drv_{node} 50",
        f"xdrv_{node} drv_{node} 0 0 vddb vddb mid_{node} sky130_fd_sc_hd__inv_4",
        f"xdrv2_{node} mid_{node} 0 0 vddb vddb midb_{node} sky130_fd_sc_hd__inv_16",
        f"xdrv3_{node} midb_{node} 0 0 vddb vddb {node} sky130_fd_sc_hd__inv_16",
        f"xdrv4_{node} midb_{node} 0 0 vddb vddb {node} sky130_fd_sc_hd__inv_16",
    ])
