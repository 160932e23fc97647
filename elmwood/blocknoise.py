"""Block noise for the phase-noise model"""

import math
import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from elmwood import measure
from elmwood.blocks import BAND_PINS
from elmwood.spice import bits

REF_HZ = 48e6
VCO_HZ = 960e6
TILE_HZ = 720e6
ESTIMATE = "estimate from device noise and simulated sensitivities"

NOISE_START = 1e3
NOISE_STOP = 100e6
NOISE_POINTS = 5
STEPS_PER_CYCLE = 200
RING_STEPS = 100

KICKS = 20
KICK_SPACING = 3
KICK_WIDTH = 10e-12
KICK_RAMP = 2e-12
KICK_SETTLE = 1.5
DRIFT_ORDER = 2
REFERENCE_CYCLES = 4
BIAS_POINTS = 12
GRID = 256
TAIL_FIT_STOP = 1e6
MINIMUM_SWING = 0.3
SETTLED = 0.03
DRIFT = 0.002
START = "istart 0 {node} pulse(0 20u 0.1n 10p 10p 0.1n 1)"
PUMP_FIT_STOP = 10e6
SUPPLY = "vring_supply vddb vring dc 0 ac 1"
GATE_NOISE_START = 10
GATE_NOISE_POINTS = 10
GATE_HOLD = "1u"
GATE_PLATEAU = 0.05
REPLICA_DROP = 10e-3
NOISELESS_BODIES = ("sky130_fd_pr__res_xhigh_po",)
SUM_MISMATCH = 0.01


@dataclass(frozen=True)
class DeviceGroup:
    """Devices of a ring's block, by instance name patterns inside it, whose part of the tail
    current's noise is reported apart. The group that carries the tail current adds its own
    noise, and the others reach it through the tails' mirror node."""

    name: str
    patterns: tuple
    carries_tail: bool = False


# tile supply noise by device group
# The patterns name instances inside tile_divider. Each must match at least one device, so that
# a renamed device fails the bench instead of moving its noise into the rest.
TILE_GROUPS = (
    DeviceGroup("sum path", ("xn_sum*", "xn_sw_*", "xp_base", "xp_cell*", "xp_seg*", "xq_*")),
    DeviceGroup("tails", ("xn_tail_*",), carries_tail=True),
)
OTHER_GROUP = "other"


# ngspice raw files

def read_raw(path):
    """Vectors of the one plot in an ascii raw file, keyed by lower-case name. Node voltages
    lose their v( wrapper, branch currents keep i( so that no current hides a node."""
    text = open(path).read()
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise RuntimeError(f"{path} holds no values")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    listing = head.partition("\nVariables:\n")[2]
    if not (count and points and listing):
        raise RuntimeError(f"{path} has a garbled header")
    width, length = int(count.group(1)), int(points.group(1))
    names = [line.split()[1] for line in listing.strip().splitlines()]
    if len(names) != width:
        raise RuntimeError(f"{path} lists {len(names)} vectors, its header says {width}")

    # strip the point index that leads every row
    tokens = body.split()
    if len(tokens) != length * (width + 1):
        raise RuntimeError(f"{path} holds {len(tokens)} numbers, "
                           f"{length} points of {width} vectors need {length * (width + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(length, width + 1)[:, 1:]
    except ValueError:
        raise RuntimeError(f"{path} holds a non-numeric value") from None
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds a non-finite value")
    vectors = {}
    for column, name in enumerate(names):
        bare = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[bare.lower()] = table[:, column]
    return vectors


def read_spectrum(path):
    """Frequency and power density from a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read noise spectrum {path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 4:
        raise RuntimeError(f"noise spectrum {path} has shape {table.shape}")
    return table[:, 0], table[:, 1] ** 2


def read_contributions(path):
    """Frequency, output noise density and each device's part of it, all squared per Hz, from
    an ascii raw file of a .noise run that lists every device's contribution.

    A device's vector is its total; the vectors of its noise generators carry its name plus a
    suffix and are left out. The devices must add up to the output noise.
    """
    if not Path(path).is_file():
        raise RuntimeError(f"missing noise file {path}")
    vectors = read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RuntimeError(f"{path} holds no noise spectrum")
    frequency, total = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    if frequency.size < 4 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"{path} has frequencies that are not positive and rising")
    names = {name for name in vectors if re.match(r"onoise[._]", name)} - {"onoise_spectrum"}

    # keep each device's total, not its generators
    devices = {}
    for name in names:
        if any(name[index] in "._" and name[:index] in names for index in range(len(name))):
            continue
        instance = re.sub(r"^[a-z]\.", "", name[len("onoise") + 1:])
        if not instance or instance in devices:
            raise RuntimeError(f"{path}: cannot name the device of {name}")
        devices[instance] = vectors[name] ** 2
    if not devices:
        raise RuntimeError(f"{path} lists no device contributions")

    # check that the devices account for the output noise
    summed = sum(devices.values())
    if np.any(total <= 0) or np.any(np.abs(summed / total - 1) > SUM_MISMATCH):
        worst = float(np.max(np.abs(summed / np.where(total > 0, total, np.inf) - 1)))
        raise RuntimeError(f"{path}: the devices add up to the output noise only within "
                           f"{worst:.1%}")
    return frequency, total, devices


# pure arithmetic

def group_of(instance, prefix, groups):
    """Name of the group whose pattern matches the instance's element inside prefix, or None.
    A device in two groups fails."""
    if not instance.startswith(prefix):
        return None
    element = instance[len(prefix):].split(".")[0]
    owners = [group.name for group in groups
              if any(fnmatchcase(element, pattern) for pattern in group.patterns)]
    if len(owners) > 1:
        raise RuntimeError(f"{instance} falls in the groups {', '.join(owners)}")
    return owners[0] if owners else None


def group_members(instances, prefix, groups):
    """Instances of each group, keyed by group name. A pattern that matches no instance fails."""
    members = {group.name: [] for group in groups}
    for instance in instances:
        owner = group_of(instance, prefix, groups)
        if owner:
            members[owner].append(instance)
    for group in groups:
        for pattern in group.patterns:
            elements = {instance[len(prefix):].split(".")[0] for instance in members[group.name]}
            if not any(fnmatchcase(element, pattern) for element in elements):
                raise RuntimeError(f"device group {group.name}: {pattern} matches no device "
                                   f"under {prefix}")
    return members


def group_noise(devices, prefix, groups):
    """Noise density of each group and of the other devices, keyed by group name, and the
    members of each group."""
    if any(group.name == OTHER_GROUP for group in groups):
        raise RuntimeError(f"no device group may be called {OTHER_GROUP}")
    members = group_members(list(devices), prefix, groups)
    parts = {name: sum((devices[instance] for instance in listed), 0.0)
             for name, listed in members.items()}
    grouped = {instance for listed in members.values() for instance in listed}
    parts[OTHER_GROUP] = sum((density for instance, density in devices.items()
                              if instance not in grouped), 0.0)
    return parts, members


def fit_white_flicker(frequency, density):
    """White level and flicker coefficient of density = white + flicker / f.

    The fit weighs every point by its own level, so each decade counts alike. A term that
    comes out slightly negative is set to zero when it is under 1% of the other over the
    whole band. Anything else negative or not finite is a failed fit.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 4:
        raise RuntimeError("noise fit needs matching frequency and density arrays of 4 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise RuntimeError("noise fit input holds a non-finite value")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise RuntimeError("noise fit needs positive frequencies and densities")

    # solve the weighted least squares
    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    low, high = frequency.min(), frequency.max()
    if white < 0 and -white < 0.01 * flicker / high:
        white = 0.0
    if flicker < 0 and -flicker / low < 0.01 * white:
        flicker = 0.0
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise RuntimeError(f"noise fit failed: white {white:.4g}, flicker {flicker:.4g}")
    if white == 0 and flicker == 0:
        raise RuntimeError("noise fit found no noise")

    # reject a model that misses the data
    model = white + flicker / frequency
    error = float(np.max(np.abs(np.log(model / density))))
    if error > math.log(3):
        raise RuntimeError(f"noise fit misses the spectrum by a factor {math.exp(error):.2f}")
    return float(white), float(flicker)


def edge_shifts(trains, kicks, period, settle, width=KICK_WIDTH, drift=0):
    """Time shift each kick leaves on the edge trains, with the fitted period.

    Each train holds consecutive edges of one kind. Edge n of train m is modelled as
    offset_m + n * period + a slow drift + the sum of the shifts of the kicks before it, and
    the model is fitted by least squares to the edges outside [kick - width, kick + settle].
    The drift, a polynomial in time of the given order above one, takes up a ring that is
    still creeping toward its final frequency. A positive shift means the edges come later.
    Returns (shifts, period, residual rms).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise RuntimeError("kick times must be a non-empty increasing list")
    if not period > 0:
        raise RuntimeError(f"period guess must be positive, got {period}")
    rows, times = [], []
    columns = len(trains) + 1 + kicks.size + drift
    for index, train in enumerate(trains):
        train = np.asarray(train, dtype=float)
        if train.ndim != 1 or train.size < 2 or not np.all(np.isfinite(train)):
            raise RuntimeError(f"edge train {index} is empty or garbled")

        # reject missing or extra edges
        intervals = np.diff(train)
        if np.any(np.abs(intervals - period) > 0.25 * period):
            position = int(np.flatnonzero(np.abs(intervals - period) > 0.25 * period)[0])
            raise RuntimeError(f"edge train {index} has an interval of {intervals[position]:.4g} s "
                               f"at {train[position]:.6g} s against a period of {period:.4g} s")

        # build one row per edge clear of the kicks
        for number, time in enumerate(train):
            if np.any((time > kicks - width) & (time < kicks + settle)):
                continue
            row = np.zeros(columns)
            row[index] = 1
            row[len(trains)] = number
            row[len(trains) + 1:len(trains) + 1 + kicks.size] = kicks < time
            rows.append(row)
            times.append(time)
    rows, times = np.array(rows), np.array(times)

    # check that every segment between kicks has edges
    segments = np.searchsorted(kicks, times)
    counts = np.bincount(segments, minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise RuntimeError(f"segment {int(np.argmin(counts))} between kicks holds "
                           f"{int(counts.min())} edges, at least 2 are needed")

    # add the drift terms
    origin = times.min()
    span = times.max() - origin
    for order in range(drift):
        power = ((times - origin) / span) ** (order + 2)
        rows[:, len(trains) + 1 + kicks.size + order] = power * period

    # fit the edge model
    solution, *_ = np.linalg.lstsq(rows, times - origin, rcond=None)
    residual = times - origin - rows @ solution
    fitted = float(solution[len(trains)])
    if abs(fitted - period) > 0.25 * period:
        raise RuntimeError(f"fitted period {fitted:.4g} s is far from the guess {period:.4g} s")
    shifts = solution[len(trains) + 1:len(trains) + 1 + kicks.size].copy()
    return shifts, fitted, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(rises, kicks, period):
    """Phase in cycles, 0 to 1, of each kick after the last rising edge before it."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rises[rises <= kick]
        if before.size == 0:
            raise RuntimeError(f"kick at {kick:.6g} s has no rising edge before it")
        phase = (kick - before[-1]) / period
        if phase > 1.25:
            raise RuntimeError(f"kick at {kick:.6g} s lies {phase:.2f} cycles after the last edge")
        phases.append(phase % 1.0)
    return np.array(phases)


def kick_charges(charge, count):
    """Kick charges of alternating sign, so that no net charge builds up on the ring node."""
    return charge * (1 - 2 * (np.arange(count) % 2))


def isf(shifts, period, charges):
    """Impulse sensitivity in rad/C per kick: an edge that comes later is a negative phase."""
    shifts = np.asarray(shifts, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), shifts.shape)
    if not period > 0 or np.any(charges == 0):
        raise RuntimeError("isf needs a positive period and non-zero charges")
    return -2 * math.pi * shifts / (period * charges)


def periodic_interp(phases, values, grid):
    """Linear interpolation over one cycle of values known at phases in cycles."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise RuntimeError("periodic interpolation needs at least 3 matching points")
    if not np.all(np.isfinite(values)):
        raise RuntimeError("periodic interpolation input holds a non-finite value")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(grid, extended, np.tile(values, 3))


def ring_frequency_noise(isf_phases, sensitivity, bias_phases, white, flicker, nodes):
    """Frequency-noise density S_f = white + flicker / f of a ring, in Hz^2/Hz and Hz^3/Hz.

    white = nodes * mean(h^2 * S_white) / (2 pi)^2 and
    flicker = nodes * mean(h * sqrt(K_flicker))^2 / (2 pi)^2, with h in rad/C taken at one
    node and the node noise S_white + K_flicker / f in A^2/Hz. The nodes are alike by the
    symmetry of the ring, each the others shifted in phase.
    """
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise RuntimeError("node noise must not be negative")
    if not nodes >= 1:
        raise RuntimeError(f"a ring has at least one node, got {nodes}")
    grid = (np.arange(GRID) + 0.5) / GRID
    h = periodic_interp(isf_phases, sensitivity, grid)
    white_grid = periodic_interp(bias_phases, white, grid)
    flicker_grid = periodic_interp(bias_phases, flicker, grid)
    white_f = nodes * float(np.mean(h ** 2 * white_grid)) / (2 * math.pi) ** 2
    flicker_f = nodes * float(np.mean(h * np.sqrt(flicker_grid))) ** 2 / (2 * math.pi) ** 2
    return white_f, flicker_f


def phase_noise_dbc(white, flicker, offset):
    """Single-sideband phase noise in dBc/Hz at an offset from frequency noise S_f."""
    return 10 * math.log10((white + flicker / offset) / (2 * offset ** 2))


def edge_jitter(white, current, slew, swing, conductance=0.0):
    """Rms time error of one edge from the white noise current at its node.

    The node's capacitance is current / slew. Noise charge gathers over the half swing
    before the crossing, swing / (2 slew), but a node with a conductance of its own forgets
    noise older than its time constant, so the window shrinks toward half of that. The
    voltage error is the charge over the capacitance, and the time error that over the slew.
    """
    values = {"white": white, "current": current, "slew": slew, "swing": swing,
              "conductance": conductance}
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise RuntimeError(f"edge jitter needs a finite {name} of at least zero, got {value}")
    if current == 0 or slew == 0 or swing == 0:
        raise RuntimeError("edge jitter needs a charging current, a slew and a swing")
    capacitance = current / slew
    window = swing / (2 * slew)
    if conductance > 0:
        constant = capacitance / conductance
        window = constant / 2 * -math.expm1(-2 * window / constant)
    voltage = math.sqrt(white * window / 2) / capacitance
    return voltage / slew


def phase_from_jitter(sigma, carrier):
    """One-sided white phase noise in rad^2/Hz of one independent edge error per cycle.

    The phase error per cycle, 2 pi f sigma, spreads over 0 to f/2, so its density is
    2 (2 pi f sigma)^2 / f. L(f) is half of it.
    """
    if not (math.isfinite(sigma) and sigma >= 0 and carrier > 0):
        raise RuntimeError(f"phase from jitter needs sigma >= 0 and a carrier, "
                           f"got {sigma}, {carrier}")
    return 8 * math.pi ** 2 * carrier * sigma ** 2


def on_fraction(widths, period):
    """Fraction of the reference period both pump sides conduct: the longer of the pulses."""
    widths = [float(width) for width in widths]
    if not widths or not all(math.isfinite(width) and 0 < width < period for width in widths):
        raise RuntimeError(f"pulse widths {widths} do not fit a period of {period:.4g} s")
    return max(widths) / period


def pump_average(on, off, fraction):
    """Average pump noise over a reference cycle from its on and off states.

    White noise gated on for a fraction d of the time keeps d of its density. Flicker noise
    is slow against the gating, so it passes as d times its amplitude and d^2 of its density.
    """
    if not 0 < fraction < 1:
        raise RuntimeError(f"on fraction must lie between 0 and 1, got {fraction}")
    white = fraction * on[0] + (1 - fraction) * off[0]
    flicker = fraction ** 2 * on[1] + (1 - fraction) ** 2 * off[1]
    return {"white": white, "flicker": flicker}


def worst_jitter(edges):
    """Larger rms error of the rising and falling output edges, with its edge name."""
    if not edges:
        raise RuntimeError("no edge jitter to compare")
    name = max(edges, key=lambda key: edges[key])
    return name, edges[name]


# decks

def _crossings(time, value, level, edge):
    return measure.crossings(time, value, level, edge)


def _source_nodes(text):
    """Nodes tied to a voltage source or controlled source at the top of a deck."""
    nodes = {"0", "gnd", "one", "zero"}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "vhe" and len(fields) >= 3:
            nodes.update(field.lower() for field in fields[1:3])
    return nodes


def _transient(step, stop, start=0.0):
    return f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}"


def _held_deck(bench, name, circuit, states, sensed):
    """Deck for the short-circuit noise current at nodes with every node held at a bias point.

    states is a list of {node: voltage} over the same nodes, and sensed a list of
    (state index, node) to measure.
    """
    nodes = list(states[0])
    index = {node: number for number, node in enumerate(nodes)}
    lines = [bench.preamble(f"held noise {name}", noise=True), circuit]
    for node, number in index.items():
        lines.append(f"vhold{number} {node} 0 dc {states[0][node]:.6f} ac 1")
    for node in sorted({node for _, node in sensed}):
        lines.append(f"hsense{index[node]} sense{index[node]} 0 vhold{index[node]} 1")
    lines.append(".control")

    # step through the bias points
    current_state = 0
    for entry, (state, node) in enumerate(sensed):
        if state != current_state:
            for other, number in index.items():
                lines.append(f"alter vhold{number} dc = {states[state][other]:.6f}")
            current_state = state
        number = index[node]
        lines += [
            f"noise v(sense{number}) vhold{number} dec {NOISE_POINTS} {NOISE_START:g} "
            f"{NOISE_STOP:g}",
            "setplot noise1",
            f"wrdata {name}_{entry}.dat onoise_spectrum inoise_spectrum",
            "op",
            f"let current = i(vhold{number})",
            f"echo current_{entry} = $&current",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return name, "\n".join(lines)


def _held_results(bench, name, log, count):
    """Frequency, density in A^2/Hz, hold current and conductance of each sensed entry.

    The hold current is the current that charges the node at that instant. The conductance
    is the node's admittance at the lowest frequency, the ratio of output to input noise.
    """
    results = []
    for entry in range(count):
        match = re.search(rf"^current_{entry}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{name}: no operating point for entry {entry}")
        path = bench.folder / f"{name}_{entry}.dat"
        frequency, density = read_spectrum(path)
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] < 4 or table[0, 3] <= 0:
            raise RuntimeError(f"{name}: no input noise in {path}")
        results.append((frequency, density, float(match.group(1)), table[0, 1] / table[0, 3]))
    return results


# rings

@dataclass
class Ring:
    name: str
    circuit: str
    prefix: str
    ports: tuple
    output: tuple
    kick: str
    nodes: int
    knob: str
    knob_base: float
    knob_step: float
    carrier: float
    settle: float
    charge: float
    gate: str = ""
    load: str = ""
    groups: tuple = ()
    mirror: str = ""


def _ring_deck(bench, ring, title, knob, kicks=(), save=None):
    # the ring's decks hold its .noise runs, so they keep the default solver
    lines = [bench.preamble(title, noise=True), SUPPLY, "hsupply isupply 0 vring_supply 1",
             ring.circuit, ring.knob.format(value=knob),
             START.format(node=ring.kick)]
    if kicks:
        points = ["0 0"]
        for number, centre in enumerate(kicks):
            level = kick_charges(ring.charge, number + 1)[-1] / (KICK_WIDTH - KICK_RAMP)
            start = centre - KICK_WIDTH / 2
            points += [f"{start:.6g} 0", f"{start + KICK_RAMP:.6g} {level:.6g}",
                       f"{start + KICK_WIDTH - KICK_RAMP:.6g} {level:.6g}",
                       f"{start + KICK_WIDTH:.6g} 0"]
        lines.append(f"ikick 0 {ring.kick} pwl({' '.join(points)})")
    if save:
        lines.append(".save " + " ".join(f"v({node})" for node in save))
    return "\n".join(lines)


def _free_run(bench, ring, label, knob, with_noise, devices=()):
    """Supply current at the operating point, its noise, and a short settled transient.

    A ring whose bias comes through a filtered gate has that gate held quiet in the supply's
    .noise, by a capacitor that leaves the operating point alone, because the model counts
    the gate's noise as a source of its own. A ring with device groups gets every device's
    part of the supply noise and of the mirror node's noise, and the drain current and
    transconductance of each ngspice device in devices.
    """
    step = 1 / (RING_STEPS * ring.carrier)
    window = 5 / ring.carrier
    control = [".control", "set filetype=ascii", "op",
               "let supply = i(vring_supply)", "echo supply = $&supply"]
    if ring.gate:
        control += [f"let gate = v({ring.gate})", "echo gate = $&gate"]
    for index, device in enumerate(devices):
        for value in ("id", "gm"):
            control += [f"let {value}{index} = @{device}[{value}]",
                        f"echo {value}_{index} = $&{value}{index}"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}" + (" 1" if ring.groups else "")
    if with_noise:
        control += [f"noise v(isupply) vring_supply {sweep}",
                    "setplot noise1", f"wrdata {label}_supply.dat onoise_spectrum"]
        if ring.groups:
            control += [f"write {label}_supply.raw", "destroy all"]
        if ring.groups and ring.mirror:
            control += [f"noise v({ring.mirror}) vring_supply {sweep}", "setplot noise1",
                        f"write {label}_mirror.raw"]
    control += ["destroy all", _transient(step, ring.settle + window, ring.settle),
                f"write {label}.raw", ".endc", ".end", ""]
    deck = _ring_deck(bench, ring, f"{ring.name} free run {label}", knob)
    if with_noise and ring.gate:
        deck += f"\nchold_gate {ring.gate} 0 {GATE_HOLD}"
    return label, deck + "\n" + "\n".join(control)


def _ring_edges(vectors, ring):
    time = vectors["time"]
    difference = vectors[ring.output[0]] - vectors[ring.output[1]]
    return (_crossings(time, difference, 0.0, "rise"), _crossings(time, difference, 0.0, "fall"))


def _oscillation(vectors, ring, label):
    rises, falls = _ring_edges(vectors, ring)
    if rises.size < 3:
        raise RuntimeError(f"{ring.name} {label}: the ring does not oscillate "
                           f"({rises.size} rising crossings in the window)")
    period = float(np.mean(np.diff(rises)))

    # check that the swing has settled before the kicks
    time, wave = vectors["time"], vectors[ring.output[0]]
    first = np.ptp(wave[(time >= rises[0]) & (time < rises[1])])
    last = np.ptp(wave[(time >= rises[-2]) & (time < rises[-1])])
    if min(first, last) < 0.1 or abs(last - first) > SETTLED * max(first, last):
        raise RuntimeError(f"{ring.name} {label}: the swing runs from {first:.3f} V to "
                           f"{last:.3f} V over the window, so the ring has not settled")
    return rises, falls, period


def _echoed(log, name, label):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{label}: no {name} at the operating point")
    return float(match.group(1))


def _supply(log, label):
    return _echoed(log, "supply", label)


def _carrying_devices(bench, ring):
    """(group name, ngspice device) of every transistor in a group that carries the tail."""
    if not any(group.carries_tail for group in ring.groups):
        return []
    texts = _included(bench.netlist) + [(bench.folder / "kit_cells.spice").read_text()]
    top = [line.lower().split() for line in _logical_lines(ring.circuit)]
    transistors = dict(kit_transistors(_subcircuits(texts), top))
    carrying = [group for group in ring.groups if group.carries_tail]
    members = group_members(list(transistors), ring.prefix, carrying)
    return [(name, transistor_device(instance, transistors[instance]))
            for name, listed in members.items() for instance in listed]


def _supply_parts(bench, ring, label, logs, carrying, gain, frequency_step):
    """Frequency noise (white, flicker) of each device group's part of the tail current.

    The group that carries the tail current passes its own noise to the ring one for one, so
    its part of the supply noise is converted by the frequency's change per its own drain
    current in the knob step. Every other device reaches the tails through the mirror node,
    whose noise each moves times the tails' transconductance. A ring without a mirror node
    converts the other groups' parts of the supply noise by the change per supply current.
    """
    frequency, total, devices = read_contributions(bench.folder / f"{label}_free_supply.raw")
    parts, members = group_noise(devices, ring.prefix, ring.groups)
    parts = {name: np.broadcast_to(density, frequency.shape) for name, density in parts.items()}
    carriers = [group.name for group in ring.groups if group.carries_tail]
    if ring.mirror and len(carriers) != 1:
        raise RuntimeError(f"{label}: a mirror node needs one group that carries the tail, "
                           f"found {len(carriers)}")

    # take each carrying group's sensitivity from its own current
    gains = dict.fromkeys(parts, gain)
    transconductance = {}
    for name in carriers:
        listed = [index for index, (owner, _) in enumerate(carrying) if owner == name]
        simulated = {device[2:] for owner, device in carrying if owner == name}
        if simulated != set(members[name]):
            raise RuntimeError(f"{label}: the {name} devices of the netlist and of the "
                               f".noise run differ")
        change = sum(_echoed(logs[1], f"id_{index}", f"{label}_step")
                     - _echoed(logs[0], f"id_{index}", f"{label}_free") for index in listed)
        if change == 0:
            raise RuntimeError(f"{label}: the knob step did not move the {name} current")
        gains[name] = frequency_step / change
        transconductance[name] = sum(_echoed(logs[0], f"gm_{index}", f"{label}_free")
                                     for index in listed)
        bench.say(f"{label}: the knob moved the {name} by {change * 1e6:+.3f} uA, df/dI "
                  f"there {gains[name] * 1e-12:.3f} MHz/uA, their gm "
                  f"{transconductance[name] * 1e3:.3f} mS")

    # list the shares at 1 MHz and the loudest devices left out of every group
    index = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    loudest = sorted((instance for instance in devices
                      if group_of(instance, ring.prefix, ring.groups) is None),
                     key=lambda instance: -devices[instance][index])[:3]
    shares = ", ".join(f"{name} {density[index] / total[index]:.1%}"
                       for name, density in parts.items())
    bench.say(f"{label}: supply noise at {frequency[index] / 1e6:.0f} MHz by group: {shares}; "
              f"loudest other devices {', '.join(loudest)}")

    # The carrying group's own noise reaches the mirror node only through its gate
    # capacitance, so it is left out there. The devices outside every group must stay under
    # 1% of that node's noise, so that a renamed device cannot drop out of the split.
    if ring.mirror:
        mirror_frequency, mirror_total, mirror_devices = read_contributions(
            bench.folder / f"{label}_free_mirror.raw")
        if not np.array_equal(mirror_frequency, frequency):
            raise RuntimeError(f"{label}: the supply and mirror runs sweep different frequencies")
        mirrored, _ = group_noise(mirror_devices, ring.prefix, ring.groups)
        mirrored = {name: np.broadcast_to(density, frequency.shape)
                    for name, density in mirrored.items()}
        inside = frequency <= TAIL_FIT_STOP
        rest = float(np.max(mirrored[OTHER_GROUP][inside] / mirror_total[inside]))
        if rest > SUM_MISMATCH:
            outside = sorted((instance for instance in mirror_devices
                              if group_of(instance, ring.prefix, ring.groups) is None),
                             key=lambda instance: -mirror_devices[instance][0])[:3]
            raise RuntimeError(f"{label}: devices outside every group carry {rest:.1%} of the "
                               f"noise at {ring.mirror}, the loudest {', '.join(outside)}")
        carrier = carriers[0]
        scale = transconductance[carrier] * gains[carrier]
        parts = {name: mirrored[name] if name != carrier else density
                 for name, density in parts.items() if name != OTHER_GROUP}
        gains.update({name: scale for name in parts if name != carrier})
        shares = ", ".join(f"{name} {density[index] / mirror_total[index]:.1%}"
                           for name, density in mirrored.items())
        bench.say(f"{label}: {ring.mirror} noise at {frequency[index] / 1e6:.0f} MHz by group: "
                  f"{shares}; the supply's other devices do not reach the tails and are left "
                  f"out")

    # fit each part below the bias block's pole
    inside = frequency <= TAIL_FIT_STOP
    result = {}
    for name, density in parts.items():
        white, flicker = fit_white_flicker(frequency[inside], density[inside])
        result[name] = (gains[name] ** 2 * white, gains[name] ** 2 * flicker)
    return result


def ring_noise(bench, ring):
    """Frequency noise of a free-running ring from its ISF, node noise and tail noise."""
    cpu = bench.cpu()
    label = ring.name
    carrying = _carrying_devices(bench, ring)
    devices = [device for _, device in carrying]
    bench.say(f"{label}: free runs at the knob and the knob stepped")
    logs = bench.simulate_all([
        _free_run(bench, ring, f"{label}_free", ring.knob_base, True, devices),
        _free_run(bench, ring, f"{label}_step", ring.knob_base + ring.knob_step, False, devices),
    ])
    base = read_raw(bench.folder / f"{label}_free.raw")
    stepped = read_raw(bench.folder / f"{label}_step.raw")
    rises, _, period = _oscillation(base, ring, "free run")
    _, _, period_step = _oscillation(stepped, ring, "stepped run")

    # convert the tail noise through the frequency's sensitivity to supply current
    current_step = _supply(logs[1], f"{label}_step") - _supply(logs[0], f"{label}_free")
    frequency_step = 1 / period_step - 1 / period
    if current_step == 0 or frequency_step == 0:
        raise RuntimeError(f"{label}: the knob step moved neither current nor frequency")
    gain = frequency_step / current_step

    # take the frequency's sensitivity to a filtered gate from the same step
    gate_gain = None
    if ring.gate:
        gate_step = _echoed(logs[1], "gate", f"{label}_step") - _echoed(logs[0], "gate",
                                                                       f"{label}_free")
        if gate_step == 0:
            raise RuntimeError(f"{label}: the knob step did not move {ring.gate}")
        gate_gain = frequency_step / gate_step
        bench.say(f"{label}: the knob moved {ring.gate} by {gate_step * 1e3:+.3f} mV, "
                  f"df/dV there {gate_gain * 1e-9:+.3f} MHz/mV; its noise is held out of "
                  f"the supply's .noise")

    # The bias block's pole rolls the tail noise off above a few MHz, so the fit stops at
    # 1 MHz and overstates it beyond.
    frequency, density = read_spectrum(bench.folder / f"{label}_free_supply.dat")
    inside = frequency <= TAIL_FIT_STOP
    tail_white, tail_flicker = fit_white_flicker(frequency[inside], density[inside])
    tail_white, tail_flicker = gain ** 2 * tail_white, gain ** 2 * tail_flicker
    bench.say(f"{label}: period {period * 1e12:.1f} ps, df/dI of the supply "
              f"{gain * 1e-12:.3f} MHz/uA")

    # split the tail current by device group
    parts = {}
    if ring.groups:
        parts = _supply_parts(bench, ring, label, logs, carrying, gain, frequency_step)
        whole = phase_noise_dbc(tail_white, tail_flicker, 1e6)
        tail_white = sum(white for white, _ in parts.values())
        tail_flicker = sum(flicker for _, flicker in parts.values())
        split = phase_noise_dbc(tail_white, tail_flicker, 1e6)
        bench.say(f"{label}: tail current L(1 MHz) {split:.1f} dBc/Hz by group, {whole:.1f} "
                  f"with the whole supply at df/dI of the supply")

    # sample the bias points over one cycle
    # A load with latches of its own is held too, because with the tile ring held alone the
    # tile buffer's operating point at range 2, code 128 and slow went through a failed gmin
    # step, which ngspice reports as an error.
    held = _members(base, [ring.prefix] + ([ring.load] if ring.load else []))
    held += [node for node in ring.ports if node not in held]
    start = rises[0]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    states = [{node: float(np.interp(start + phase * period, base["time"], base[node]))
               for node in held} for phase in phases]

    # time the kicks from the free run, each a little later in phase
    first = start + REFERENCE_CYCLES * period
    kicks = [first + (KICK_SPACING * number + (number + 0.5) / KICKS) * period
             for number in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    step = 1 / (RING_STEPS * ring.carrier)
    kicked = _ring_deck(bench, ring, f"{label} kicked", ring.knob_base, kicks,
                        save=ring.output) + "\n" + "\n".join([
        ".control", "set filetype=ascii", _transient(step, stop, ring.settle),
        f"write {label}_kicked.raw", ".endc", ".end", ""])
    circuit = "\n".join([SUPPLY, ring.circuit, ring.knob.format(value=ring.knob_base)])
    bench.say(f"{label}: {KICKS} kicks of {ring.charge * 1e15:.2f} fC, alternating in sign, "
              f"in one transient, "
              f"and .noise at {BIAS_POINTS} bias points")
    sensed = [(number, ring.kick) for number in range(BIAS_POINTS)]
    held_name, held_deck = _held_deck(bench, f"{label}_held", circuit, states, sensed)
    logs = bench.simulate_all([(f"{label}_kicked", kicked), (held_name, held_deck)])
    held_results = _held_results(bench, held_name, logs[1], len(sensed))

    # take the ISF from the edge shifts
    vectors = read_raw(bench.folder / f"{label}_kicked.raw")
    rises_k, falls_k = _ring_edges(vectors, ring)
    shifts, fitted, residual = edge_shifts([rises_k, falls_k], kicks, period,
                                           KICK_SETTLE * period, drift=DRIFT_ORDER)
    if residual > DRIFT * fitted:
        raise RuntimeError(f"{label}: the edges stray {residual * 1e15:.0f} fs rms from a steady "
                           f"ring with a step at each kick, so the ring drifts")
    if np.max(np.abs(shifts)) < 10 * residual:
        raise RuntimeError(f"{label}: kicks left no measurable shift (largest "
                           f"{np.max(np.abs(shifts)) * 1e15:.1f} fs, residual "
                           f"{residual * 1e15:.1f} fs)")
    kick_phase = kick_phases(rises_k, kicks, fitted)
    sensitivity = isf(shifts, fitted, kick_charges(ring.charge, KICKS))

    # fit the node noise at each bias point
    fits = [fit_white_flicker(frequency, density) for frequency, density, *_ in held_results]
    white = [fit[0] for fit in fits]
    flicker = [fit[1] for fit in fits]
    ring_white, ring_flicker = ring_frequency_noise(kick_phase, sensitivity, phases, white,
                                                    flicker, ring.nodes)
    result = {
        "white": ring_white + tail_white,
        "flicker": ring_flicker + tail_flicker,
        "period": fitted,
        "isf": [[float(phase), float(value)] for phase, value in zip(kick_phase, sensitivity)],
        "kicks": KICKS,
        "ring_white": ring_white,
        "ring_flicker": ring_flicker,
        "tail_white": tail_white,
        "tail_flicker": tail_flicker,
        "parts": parts,
        "residual": residual,
        "gate_sensitivity": gate_gain,
        "cpu": bench.cpu() - cpu,
    }
    level = phase_noise_dbc(result["white"], result["flicker"], 1e6)
    ring_level = phase_noise_dbc(ring_white, ring_flicker, 1e6)
    tail_level = phase_noise_dbc(result["tail_white"], result["tail_flicker"], 1e6)
    bench.say(f"{label}: ISF at {ring.kick}, the other {ring.nodes - 1} ring nodes by the "
              f"ring's symmetry; edge fit residual {residual * 1e15:.0f} fs")
    bench.say(f"{label}: L(1 MHz) {level:.1f} dBc/Hz at {1e-6 / fitted:.1f} MHz, ring devices "
              f"{ring_level:.1f} and tail current {tail_level:.1f} dBc/Hz, {ESTIMATE}, "
              f"{result['cpu']:.0f} s of CPU")
    for name, (white, flicker) in parts.items():
        bench.say(f"{label}: tail current from the {name}: L(1 MHz) "
                  f"{phase_noise_dbc(white, flicker, 1e6):.1f} dBc/Hz, {ESTIMATE}")
    return result


def vco_ring(band, vctrl):
    return Ring(
        name="vco",
        circuit="\n".join([
            "xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vddb 0 bias",
            f"xring vctrl {bits(band, BAND_PINS)} ib_vco ringp ringn vring 0 vco",
            "xbuf ringp ringn ib_cml clk960 vddb 0 cml2cmos",
            "xdiv clk960 fb vddb 0 fb_divider",
            "croute clk960 0 115f",
        ]),
        prefix="xring.", ports=("ringp", "ringn"), output=("ringp", "ringn"), kick="ringp",
        nodes=6, knob="vctrl vctrl 0 dc {value:.5f}", knob_base=vctrl, knob_step=0.02,
        carrier=VCO_HZ, settle=12e-9, charge=2e-15)


def tile_ring(range_code, dac_code):
    return Ring(
        name="tile",
        circuit="\n".join([
            "xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vddb 0 bias",
            f"xring zero {bits(dac_code, 8)} {bits(range_code, 2)} zero zero zero zero ib_tile "
            "ip in qp qn vring 0 tile_divider",
            "xtbuf ip in qp qn one ib_tbuf clk_i clk_q vddb 0 tile_buffer",
            "cload_i clk_i 0 20f",
            "cload_q clk_q 0 20f",
        ]),
        prefix="xring.", ports=("ip", "in", "qp", "qn"), output=("ip", "in"), kick="ip",
        nodes=4, knob="iknob ib_tile 0 dc {value:.4g}", knob_base=0.0, knob_step=0.5e-6,
        carrier=TILE_HZ, settle=40e-9, charge=0.25e-15, gate="xring.ib_f", load="xtbuf.",
        groups=TILE_GROUPS, mirror="xring.sum")


def kit_resistors(subcircuits, top, models=NOISELESS_BODIES):
    """Instances of the given kit resistor models under the top-level lines, from a flat walk.

    Each is (instance, (end, end, body) as flat node names, model, parameters). A parameter
    that names a subcircuit parameter cannot be copied to the top level and fails.
    """
    found = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise RuntimeError("subcircuits nest too deeply")

        def named(node):
            return mapping.get(node, node if node in ("0", "gnd") else prefix + node)

        for fields in lines:
            nodes = [field for field in fields[1:] if "=" not in field]
            if fields[0][0] != "x" or len(nodes) < 2:
                continue
            model, pins = nodes[-1], [named(node) for node in nodes[:-1]]
            instance = prefix + fields[0]
            if model in models:
                parameters = [field for field in fields[1:] if "=" in field]
                if len(pins) != 3:
                    raise RuntimeError(f"{instance}: a kit resistor has 3 terminals, "
                                       f"found {len(pins)}")
                if any("{" in field or field.startswith("=") or field.endswith("=")
                       for field in parameters):
                    raise RuntimeError(f"{instance}: cannot copy the parameters "
                                       f"{' '.join(parameters)}")
                found.append((instance, tuple(pins), model, parameters))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                walk(body, f"{instance}.", dict(zip(ports, pins)), depth + 1)

    walk(top, "", {}, 0)
    return found


def kit_transistors(subcircuits, top):
    """Kit transistors under the top-level lines, from a flat walk, as (instance, model)."""
    found = []

    def walk(lines, prefix, depth):
        if depth > 20:
            raise RuntimeError("subcircuits nest too deeply")
        for fields in lines:
            nodes = [field for field in fields[1:] if "=" not in field]
            if fields[0][0] != "x" or len(nodes) < 2:
                continue
            model, instance = nodes[-1], prefix + fields[0]
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                found.append((instance, model))
            elif model in subcircuits:
                walk(subcircuits[model][1], f"{instance}.", depth + 1)

    walk(top, "", 0)
    return found


def transistor_device(instance, model):
    """ngspice's name for the one device inside a kit transistor."""
    return f"m.{instance}.m{model}"


def body_noise_lines(resistors, drop=REPLICA_DROP):
    """Elements and control lines that give each resistor body the thermal noise ngspice omits.

    ngspice turns a resistor whose value depends on its own voltage into a behavioural source,
    which has no noise. A replica with its top end on the original's and its other end drop
    lower gives the resistance at the operating point. A linear resistor of that value,
    shorted by a 0 V source, makes the noise current 4kT/R, and a current-controlled source
    copies it across the original's ends. None of it moves the operating point.
    """
    elements, control = [], []
    for index, (_, (top, bottom, body), model, parameters) in enumerate(resistors):
        elements += [
            f"erep{index} rep{index}_a 0 {top} 0 1",
            f"vrep{index} rep{index}_a rep{index}_t dc 0",
            f"xrep{index} rep{index}_t rep{index}_b {body} {model} {' '.join(parameters)}",
            f"eoff{index} rep{index}_c 0 {top} 0 1",
            f"voff{index} rep{index}_c rep{index}_b dc {drop:g}",
            f"rbody{index} body{index} 0 1meg",
            f"vbody{index} body{index} 0 dc 0",
            f"fbody{index} {top} {bottom} vbody{index} 1",
        ]
        control += [f"let resistance{index} = {drop:g} / i(vrep{index})",
                    f"echo resistance_{index} = $&resistance{index}",
                    f"alter rbody{index} = $&resistance{index}"]
    return elements, control


def filter_corner(frequency, gain):
    """Frequency where a low-pass power gain falls to half its value at the first point,
    interpolated linearly in log frequency and log gain.

    The sweep must start on the plateau, so its first two points may differ by
    GATE_PLATEAU at most, and the gain must fall through half inside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 4:
        raise RuntimeError("filter corner needs matching frequency and gain arrays of 4 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise RuntimeError("filter corner input holds a non-finite value")
    if np.any(frequency <= 0) or np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise RuntimeError("filter corner needs increasing positive frequencies and gains")
    if abs(gain[1] / gain[0] - 1) > GATE_PLATEAU:
        raise RuntimeError(f"the gain moves {abs(gain[1] / gain[0] - 1):.1%} between the first "
                           f"two points, so the sweep starts above the corner")
    below = np.flatnonzero(gain < gain[0] / 2)
    if below.size == 0:
        raise RuntimeError(f"the gain does not fall to half inside {frequency[0]:.3g} to "
                           f"{frequency[-1]:.3g} Hz")
    index = int(below[0])
    ends = np.log(gain[index - 1:index + 1])
    share = (math.log(gain[0] / 2) - ends[0]) / (ends[1] - ends[0])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def read_gate_noise(path):
    """Frequency, output noise density in V^2/Hz and power gain from the input, from a
    wrdata file of onoise_spectrum and inoise_spectrum."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read gate noise {path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 10:
        raise RuntimeError(f"gate noise {path} has shape {table.shape}, wants 10 rows of 4")
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"gate noise {path} holds a non-finite value")
    frequency, output, input_noise = table[:, 0], table[:, 1], table[:, 3]
    if not np.array_equal(frequency, table[:, 2]):
        raise RuntimeError(f"gate noise {path} pairs its spectra on different frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"gate noise {path} has frequencies that do not rise")
    if np.any(output <= 0) or np.any(input_noise <= 0):
        raise RuntimeError(f"gate noise {path} holds a density of zero or less")
    return frequency, output ** 2, (output / input_noise) ** 2


def tile_reference_noise(bench, range_code, dac_code, sensitivity):
    """Voltage noise at the tile DAC's filtered gate and the filter's corner, from .noise at
    the operating point with injection off.

    The gate's noise counts the ring current, the reference diode and the filter resistor,
    whose body gets back here the thermal noise that ngspice omits. The knob, given an AC
    value, is the input, so the power gain from it is the filter's response. sensitivity is
    the free-running frequency's change per volt at the gate, from ring_noise's knob step.
    A second run without the restored bodies gives their share.
    """
    cpu = bench.cpu()
    ring = tile_ring(range_code, dac_code)
    if sensitivity is None or not math.isfinite(sensitivity) or sensitivity == 0:
        raise RuntimeError(f"tile reference: no sensitivity to the gate, got {sensitivity}")
    texts = _included(bench.netlist) + [(bench.folder / "kit_cells.spice").read_text()]
    top = [line.lower().split() for line in _logical_lines(ring.circuit)]
    resistors = kit_resistors(_subcircuits(texts), top)
    elements, control = body_noise_lines(resistors)
    knob = ring.knob.format(value=ring.knob_base)
    sweep = (f"noise v({ring.gate}) {knob.split()[0]} dec {GATE_NOISE_POINTS} "
             f"{GATE_NOISE_START:g} {NOISE_STOP:g}")

    # run with the bodies' noise, then without it
    name = "tile_reference"
    lines = [bench.preamble("tile reference filter noise", noise=True), SUPPLY, ring.circuit,
             f"{knob} ac 1", *elements, ".control", "op", f"let gate = v({ring.gate})",
             "echo gate = $&gate", *control, sweep, "setplot noise1",
             f"wrdata {name}.dat onoise_spectrum inoise_spectrum", "destroy all"]
    lines += [f"alter fbody{index} gain = 0" for index in range(len(resistors))]
    lines += [sweep, "setplot noise1", f"wrdata {name}_devices.dat onoise_spectrum "
              "inoise_spectrum", ".endc", ".end", ""]
    bench.say(f"tile reference: .noise at {ring.gate} with injection off, "
              f"{len(resistors)} resistor bodies given their thermal noise")
    log = bench.simulate(name, "\n".join(lines))
    gate = _echoed(log, "gate", name)
    values = [_echoed(log, f"resistance_{index}", name) for index in range(len(resistors))]
    if any(not value > 0 for value in values):
        raise RuntimeError(f"{name}: a replica resistance is not positive: {values}")
    frequency, density, gain = read_gate_noise(bench.folder / f"{name}.dat")
    devices_frequency, devices, _ = read_gate_noise(bench.folder / f"{name}_devices.dat")
    if not np.array_equal(frequency, devices_frequency):
        raise RuntimeError(f"{name}: the two runs sweep different frequencies")
    corner = filter_corner(frequency, gain)

    # report the parts at two offsets
    listing = ", ".join(f"{instance} {value / 1e6:.2f} Mohm"
                        for (instance, *_), value in zip(resistors, values))
    bench.say(f"tile reference: gate at {gate:.4f} V, filter corner {corner:.0f} Hz, bodies "
              f"{listing or 'none'}")
    for offset, offset_name in ((1e4, "10 kHz"), (1e6, "1 MHz")):
        level = float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))
        rest = float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(devices))))
        bench.say(f"tile reference: at {offset_name} the gate holds "
                  f"{math.sqrt(level) * 1e9:.2f} nV/sqrt(Hz), {1 - rest / level:.0%} of its "
                  f"power from the resistor bodies, so the tile's frequency noise is "
                  f"{abs(sensitivity) * math.sqrt(level):.3g} Hz/sqrt(Hz), {ESTIMATE}")
    return {"frequency": frequency, "density": density, "sensitivity": sensitivity,
            "corner": corner, "gate": gate, "bodies": dict(zip((r[0] for r in resistors), values)),
            "cpu": bench.cpu() - cpu}


def vco_noise(bench, band, vctrl):
    """Frequency noise of the free-running VCO at a fixed control voltage.

    Returns white (Hz^2/Hz) and flicker (Hz^3/Hz) of S_f = white + flicker / f, the period,
    the ISF at ringp as [phase in cycles, rad/C] per kick, the number of kicks, and the
    ring-device and tail-current parts of white and flicker.
    """
    return ring_noise(bench, vco_ring(band, vctrl))


def tile_ring_noise(bench, range_code, dac_code):
    """Frequency noise of the free-running tile ring with injection off, as vco_noise."""
    return ring_noise(bench, tile_ring(range_code, dac_code))


# signal paths from the netlists

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subcircuits(texts):
    """Every subcircuit as (ports, element lines), keyed by lower-case name."""
    found = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
            elif fields[0] == ".ends" and current:
                found[current[0]] = (current[1], current[2])
                current = None
            elif current and not fields[0].startswith("."):
                current[2].append(fields)
    return found


def _included(path, seen=None):
    """A file's text and the text of every file it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    text = path.read_text()
    texts = [text]
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and "sky130A/libs.tech" not in match.group(1):
            texts += _included(path.parent / match.group(1).strip("'\""), seen)
    return texts


def signal_graph(subcircuits, top, rails=("0",)):
    """Directed edges from each node to the nodes it drives, from a flat walk of top.

    A transistor's gate drives its drain and source, and a resistor joins its two ends both
    ways. Channels do not join nodes, and rails join nothing, so a signal never runs
    through a supply.
    """
    edges = {}

    def join(source, target):
        if source not in rails and target not in rails:
            edges.setdefault(source, set()).add(target)

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise RuntimeError("subcircuits nest too deeply")

        def named(node):
            return mapping.get(node, node if node in ("0", "gnd") else prefix + node)

        for fields in lines:
            kind = fields[0][0]
            nodes = [field for field in fields[1:] if "=" not in field]
            if kind == "r" and len(nodes) >= 2:
                join(named(nodes[0]), named(nodes[1]))
                join(named(nodes[1]), named(nodes[0]))
            if kind != "x" or len(nodes) < 2:
                continue
            model, pins = nodes[-1], [named(node) for node in nodes[:-1]]
            if model.startswith("sky130_fd_pr__") and "fet" in model and len(pins) >= 3:
                join(pins[1], pins[0])
                join(pins[1], pins[2])
            elif model.startswith("sky130_fd_pr__res") and len(pins) >= 2:
                join(pins[0], pins[1])
                join(pins[1], pins[0])
            elif model in subcircuits:
                ports, body = subcircuits[model]
                walk(body, f"{prefix}{fields[0]}.", dict(zip(ports, pins)), depth + 1)

    walk(top, "", {}, 0)
    return edges


def path_nodes(edges, launches, stop):
    """Nodes that lie on a path from any launching node to stop."""
    def reach(starts, graph):
        seen, queue = set(starts), list(starts)
        while queue:
            for target in graph.get(queue.pop(), ()):
                if target not in seen:
                    seen.add(target)
                    queue.append(target)
        return seen

    backward = {}
    for source, targets in edges.items():
        for target in targets:
            backward.setdefault(target, set()).add(source)
    return reach(launches, edges) & reach([stop], backward)


# edges through a path of stages

def _members(vectors, names):
    """Nodes named outright, or under a name ending in a dot, that exist in the vectors."""
    found = []
    for node in vectors:
        if "#" in node or "(" in node or node == "time":
            continue
        if any(node == name or (name.endswith(".") and node.startswith(name)) for name in names):
            found.append(node)
    return found


def _stage_edges(vectors, members, window, minimum_swing):
    """Nodes among members that cross their own midpoint inside window, with the first
    crossing, its slew and the node's swing."""
    time = vectors["time"]
    stages = []
    for node in members:
        wave = vectors[node]
        swing = float(np.ptp(wave))
        if swing < minimum_swing:
            continue
        middle = float(wave.min() + swing / 2)
        found = [(instant, edge) for edge in ("rise", "fall")
                 for instant in _crossings(time, wave, middle, edge)
                 if window[0] <= instant <= window[1]]
        if not found:
            continue
        instant, edge = min(found)
        position = int(np.clip(np.searchsorted(time, instant), 1, time.size - 1))
        slew = abs((wave[position] - wave[position - 1]) / (time[position] - time[position - 1]))
        stages.append({"node": node, "time": instant, "edge": edge, "slew": slew,
                       "swing": swing})
    return stages


def path_noise(bench, name, circuit, start, stop, members, carrier, tran, edges=("rise", "fall")):
    """White phase noise of a chain of stages from its edge jitter.

    start is a node or a (plus, minus) pair whose crossing launches the edge and stop the
    output node. Every member that switches between the two crossings counts as a stage.
    Each stage is held at the instant of its own crossing, its short-circuit white noise
    current comes from .noise, and its edge jitter from that current, the current that
    charges it and its slew. The worse output edge sets the result.
    """
    step, stop_time, start_time = tran
    deck = "\n".join([bench.preamble(f"{name} edges"), circuit, ".control",
                      "set filetype=ascii", _transient(step, stop_time, start_time),
                      f"write {name}.raw", ".endc", ".end", ""])
    bench.say(f"{name}: transient for the switching points")
    bench.simulate(name, deck)
    vectors = read_raw(bench.folder / f"{name}.raw")
    time = vectors["time"]
    if isinstance(start, tuple):
        launch, level = vectors[start[0]] - vectors[start[1]], 0.0
    else:
        launch, level = vectors[start], float(np.ptp(vectors[start]) / 2 + vectors[start].min())
    launches = np.sort(np.concatenate([_crossings(time, launch, level, edge)
                                       for edge in ("rise", "fall")]))
    if launches.size == 0 or np.ptp(launch) < MINIMUM_SWING / 2:
        raise RuntimeError(f"{name}: the launching signal {start} does not switch")
    output = vectors[stop]
    middle = float(output.min() + np.ptp(output) / 2)

    # keep the nodes on a signal path from the launch to the output
    texts = _included(bench.netlist) + [(bench.folder / "kit_cells.spice").read_text()]
    top = [line.lower().split() for line in _logical_lines(circuit)]
    launch_nodes = list(start) if isinstance(start, tuple) else [start]
    rails = _source_nodes(bench.preamble(name) + circuit) - set(launch_nodes)
    on_path = path_nodes(signal_graph(_subcircuits(texts), top, rails), launch_nodes, stop)
    members = [node for node in _members(vectors, members) if node in on_path]
    if stop not in members:
        raise RuntimeError(f"{name}: {stop} has no signal path from {', '.join(launch_nodes)}")

    # find the stages of each output edge
    excluded = _source_nodes(bench.preamble(name) + circuit)
    held = [node for node in vectors if node != "time" and "#" not in node and "(" not in node
            and node not in excluded]
    chains = {}
    for edge in edges:
        arrivals = [instant for instant in _crossings(time, output, middle, edge)
                    if np.any(launches < instant)]
        if not arrivals:
            raise RuntimeError(f"{name}: no {edge} edge of {stop} after a launching edge")
        arrival = arrivals[0]
        window = (float(launches[launches < arrival][-1]), arrival + 1e-13)
        chain = _stage_edges(vectors, members, window, MINIMUM_SWING)
        if not any(stage["node"] == stop for stage in chain):
            raise RuntimeError(f"{name}: {stop} does not switch between the launching edge "
                               f"and its own crossing")
        chains[edge] = chain

    # hold every node at each stage's crossing
    states, sensed, owners = [], [], []
    for edge, chain in chains.items():
        for stage in chain:
            states.append({node: float(np.interp(stage["time"], time, vectors[node]))
                           for node in held})
            sensed.append((len(states) - 1, stage["node"]))
            owners.append((edge, stage))
    bench.say(f"{name}: .noise at {len(sensed)} switching points")
    held_name, held_deck = _held_deck(bench, f"{name}_held", circuit, states, sensed)
    log = bench.simulate(held_name, held_deck)
    results = _held_results(bench, held_name, log, len(sensed))

    # sum the stages of each edge
    variance = {edge: 0.0 for edge in chains}
    for (edge, stage), (frequency, density, current, conductance) in zip(owners, results):
        white, _ = fit_white_flicker(frequency, density)
        sigma = edge_jitter(white, abs(current), stage["slew"], stage["swing"], conductance)
        stage["jitter"] = sigma
        variance[edge] += sigma ** 2
    jitter = {edge: math.sqrt(value) for edge, value in variance.items()}
    edge, sigma = worst_jitter(jitter)
    density = phase_from_jitter(sigma, carrier)
    for chain_edge, chain in chains.items():
        listing = ", ".join(f"{stage['node']} {stage['jitter'] * 1e15:.0f} fs" for stage in chain)
        bench.say(f"{name}: {stop} {chain_edge} edge {jitter[chain_edge] * 1e15:.0f} fs rms "
                  f"over {listing}, {ESTIMATE}")
    bench.say(f"{name}: white phase noise {10 * math.log10(density):.1f} dB rad^2/Hz at "
              f"{carrier / 1e6:.0f} MHz from the {edge} edge, {ESTIMATE}")
    return {"white": density, "jitter": sigma, "edge": edge}


# pump, reference and buffers

def _pump_circuit(cp_code, vctrl):
    return "\n".join([
        "xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vddb 0 bias",
        f"xcp up upb dn dnb {bits(cp_code, 3)} ib_cp vctrl vddb 0 charge_pump",
        f"vout vctrl 0 dc {vctrl:.5f} ac 1",
    ])


def _reference_drive(node, delay):
    """A 48 MHz source with 200 ps edges through 50 ohm and a kit inverter."""
    period = 1 / REF_HZ
    return "\n".join([
        f"vsrc_{node} src_{node} 0 pulse(0 {{vdd}} {delay:.6g} 200p 200p "
        f"{period / 2 - 200e-12:.6g} {period:.6g})",
        f"rsrc_{node} src_{node} drv_{node} 50",
        f"xdrv_{node} drv_{node} 0 0 vddb vddb {node} sky130_fd_sc_hd__inv_2",
    ])


def pfd_pulse(bench, cp_code=3, vctrl=0.85):
    """Widths of the up and dn pulses with aligned inputs, with the pump as the load."""
    period = 1 / REF_HZ
    level = bench.vdd / 2
    deck = "\n".join([
        bench.preamble("pfd pulse with aligned inputs"),
        _reference_drive("ref", 0.2e-9),
        "xdrv_fb drv_ref 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2",
        "xpfd ref fb zero up upb dn dnb vddb 0 pfd",
        _pump_circuit(cp_code, vctrl),
        ".control",
        _transient(20e-12, 1.6 * period, 0),
        f"meas tran up_width trig v(up) val={level} td={period:.6g} rise=1 "
        f"targ v(up) val={level} td={period:.6g} fall=1",
        f"meas tran dn_width trig v(dn) val={level} td={period:.6g} rise=1 "
        f"targ v(dn) val={level} td={period:.6g} fall=1",
        ".endc", ".end", ""])
    return "pfd_pulse", deck


def pump_noise(bench, cp_code, vctrl, pulse=None):
    """Output current noise of the pump in lock, averaged over a reference cycle.

    Both sides conduct during the PFD's reset pulse, taken from the real PFD unless given.
    The rest of the cycle leaves only the off-state leakage noise.
    """
    cpu = bench.cpu()
    vdd = bench.vdd
    states = {"on": (vdd, 0.0, vdd, 0.0), "off": (0.0, vdd, 0.0, vdd)}
    lines = [bench.preamble("pump noise", noise=True), _pump_circuit(cp_code, vctrl),
             "hsense sense 0 vout 1"]
    lines += [f"v{name} {name} 0 dc {value:.4f}" for name, value in
              zip(("up", "upb", "dn", "dnb"), states["on"])]
    lines.append(".control")
    for state, values in states.items():
        for name, value in zip(("up", "upb", "dn", "dnb"), values):
            lines.append(f"alter v{name} dc = {value:.4f}")
        lines += [f"noise v(sense) vout dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1", f"wrdata pump_{state}.dat onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    decks = [("pump_noise", "\n".join(lines))]
    if pulse is None:
        decks.append(pfd_pulse(bench, cp_code, vctrl))
    bench.say(f"pump: .noise with both sides on and both off at code {cp_code}, "
              f"vctrl {vctrl:.3f} V")
    logs = bench.simulate_all(decks)
    if pulse is None:
        widths = []
        for name in ("up_width", "dn_width"):
            match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", logs[1], re.MULTILINE)
            if not match:
                raise RuntimeError(f"pump: measure {name} failed")
            widths.append(float(match.group(1)))
    else:
        widths = [pulse]
    fraction = on_fraction(widths, 1 / REF_HZ)

    # The pump's bias decoupling rolls its noise off above about 10 MHz, beyond the loop.
    frequency, density = read_spectrum(bench.folder / "pump_on.dat")
    inside = frequency <= PUMP_FIT_STOP
    on = fit_white_flicker(frequency[inside], density[inside])

    # The off state leaks only through the switch capacitance, so its density rises with
    # frequency. It is dropped when it stays under 1% of the on state.
    off_frequency, off_density = read_spectrum(bench.folder / "pump_off.dat")
    if np.all(off_density[inside] < 0.01 * density[inside]):
        off = (0.0, 0.0)
    else:
        off = fit_white_flicker(off_frequency[inside], off_density[inside])
    result = pump_average(on, off, fraction)
    result.update({"pulse": max(widths), "on_white": on[0], "on_flicker": on[1],
                   "off_white": off[0], "off_flicker": off[1], "cpu": bench.cpu() - cpu})
    bench.say(f"pump: reset pulse {max(widths) * 1e12:.0f} ps, average white "
              f"{math.sqrt(result['white']) * 1e12:.2f} pA/sqrt(Hz), flicker "
              f"{math.sqrt(result['flicker']) * 1e9:.3f} nA at 1 Hz, {ESTIMATE}")
    return result


def reference_noise(bench, cp_code=3, vctrl=0.85):
    """White phase noise at 48 MHz of the reference inverter and the PFD input.

    The chain ends at up, whose drive matches the delay of upb through a pass gate, because
    the path finder follows gates and a pass gate carries its signal through its channel.
    """
    cpu = bench.cpu()
    period = 1 / REF_HZ
    delay = 1e-9
    arrival = delay + 1.5 * period
    circuit = "\n".join([
        _reference_drive("ref", delay),
        _reference_drive("fb", delay + 2e-9),
        "xpfd ref fb zero up upb dn dnb vddb 0 pfd",
        _pump_circuit(cp_code, vctrl),
    ])
    result = path_noise(bench, "reference", circuit, "src_ref", "up",
                        ["drv_ref", "ref", "xpfd.", "up"], REF_HZ,
                        (5e-12, arrival + 1e-9, arrival - 1e-9), edges=("rise",))
    result["cpu"] = bench.cpu() - cpu
    return result


def buffer_noise(bench, band=8, vctrl=0.85, range_code=2, dac_code=128):
    """White phase noise of the CML-to-CMOS buffer at 960 MHz and of the tile buffer at
    720 MHz, each driven by its own free-running ring."""
    cpu = bench.cpu()
    results = {}
    for ring, stop, members, carrier in (
            (vco_ring(band, vctrl), "clk960", ["xbuf.", "clk960"], VCO_HZ),
            (tile_ring(range_code, dac_code), "clk_i", ["xtbuf.", "clk_i"], TILE_HZ)):
        circuit = "\n".join([SUPPLY, ring.circuit, ring.knob.format(value=ring.knob_base),
                             START.format(node=ring.kick)])
        step = 1 / (STEPS_PER_CYCLE * carrier)
        name = "cml2cmos" if ring.name == "vco" else "tile_buffer"

        # A buffer needs a steady swing, not the ring's final frequency, so half the
        # ring's settling will do.
        settle = ring.settle / 2
        results[name] = path_noise(bench, name, circuit, ring.output, stop, members, carrier,
                                   (step, settle + 3 / carrier, settle))["white"]
    results["cpu"] = bench.cpu() - cpu
    return results
