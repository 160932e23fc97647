"""SKY130 corner headers for development runs"""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "elmwood.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A kit under {root}")
    return combined


# crossings that the specification's ranges allow, beside the signed-off corners
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "slow_passives_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "fast_passives_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    named = {corner["name"]: corner for corner in table["corner"]}
    for name, entry in CROSSINGS.items():
        named[name] = dict(entry, name=name)
    return named


def binds(figure, corner):
    """True when a row of the limits file holds `figure` at `corner`."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return any(row["figure"] == figure and corner in row.get("corners", [corner])
               for row in rows)


def header(corner, mismatch=False):
    """Model includes, temperature and supply for a corner of the limits file or a crossing.

    signoff writes its own header for every run it makes; this one serves block
    benches run by hand while designing. With mismatch set, the kit's device
    mismatch is switched on, and ngspice's rndseed picks the sample.
    """
    table = corners()
    if corner not in table:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    entry = table[corner]
    process = entry["process"]
    res = entry.get("res", "typical")
    cap = entry.get("cap", "typical")
    param = {"high": "high", "low": "low", "typical": "nom"}
    base = pdk_root()
    lines = [f"* {corner}"]
    lines.append(f".param MC_MM_SWITCH={1 if mismatch else 0}")
    lines.append(".param MC_PR_SWITCH=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{param[res]}.spice",
        f"continuous/parameters_cap_{param[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for name in files:
        path = base / name
        if not path.is_file():
            raise RuntimeError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    return "\n".join(lines) + "\n"


def spiceinit():
    """One thread, no KLU, and the project root on the include path."""
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    )


if __name__ == "__main__":
    import sys

    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "typical"))
