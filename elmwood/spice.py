"""ngspice runs for the benches"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
WORKERS = 2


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

    def say(self, text):
        progress(self.name, text)

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuits' / 'pll_top.spice'}",
            f".include {ROOT / 'circuits' / 'tile_top.spice'}",
            ".include kit_cells.spice",
            ".options method=trap",
            "vbench vddb 0 {vdd}",
            "rone one vddb 100",
            "rzero zero 0 100",
            "",
        ])

    def simulate(self, name, deck, may_fail=()):
        """Run one deck and return its log. Any ngspice error fails the bench, except a failed
        measure that the caller expects and checks itself."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}):\n"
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
        """Run small decks two at a time. A bench of many oscillators in one deck is far slower,
        because every oscillator's edges then limit the common time step."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(lambda item: self.simulate(*item, may_fail=may_fail), decks))

    @staticmethod
    def cpu():
        times = os.times()
        return times.children_user + times.children_system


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


def bits(value, width):
    """Instance pins tied to the bench's one and zero nodes, least significant first."""
    return " ".join("one" if value >> bit & 1 else "zero" for bit in range(width))


def clock_source(node, period, delay=0.0, edge=50e-12):
    """Bench clock with real edges through a kit inverter and 50 ohm."""
    return "\n".join([
        f"vsrc_{node} src_{node} 0 pulse(0 {{vdd}} {delay:.12g} {edge:.3g} {edge:.3g} "
        f"{period / 2 - edge:.12g} {period:.12g})",
        f"rsrc_{node} src_{node} drv_{node} 50",
        f"xdrv_{node} drv_{node} 0 0 vddb vddb {node} sky130_fd_sc_hd__inv_4",
    ])
