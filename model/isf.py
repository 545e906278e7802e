# ==============================================================================
# isf.py    impulse sensitivity function of the ring by charge kicks
# ==============================================================================

import math
import os
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from benches import spice

NODES          = ("p1", "p2", "p3")
INSTANTS       = 50              # kicks a period, each node
KICK_FRACTION  = 1e-3            # of qmax
KICK_WIDTH     = 1 / 500         # of the period, triangle base
SPACING        = 2               # periods from kick to kick
WARMUP         = 10              # periods before the first kick
STEPS          = 200             # TMAX = period / STEPS
RELTOL         = 5e-4
VNTOL          = 1e-9            # V
ABSTOL         = 1e-15           # A
BIAS_POINTS    = 16              # frozen points of one cycle
F_GUESS        = 1e9             # Hz, sets the pre-run's step before f0 is known
DC_CURRENT     = 2e-6            # A, DC injection of the c0 cross-check
DC_PERIODS     = 30              # periods measured under DC injection
SCHEMATIC      = spice.ROOT / "cells" / "ring.spice"
RAILS          = ("vreg", "vss", "0")


class IsfError(ValueError):
    pass


@dataclass
class NodeIsf:
    node: str
    c0: float                    # 2 * mean of Gamma, so that delta_omega = c0 * I / (2 * qmax)
    c1: float                    # magnitude of the first harmonic
    gamma_rms: float
    gamma: np.ndarray            # at x = 2 * pi * k / INSTANTS, x = 0 at the rising p1 crossing of vreg / 2
    cnode: float                 # F
    qmax: float                  # C, cnode * vreg
    phases: np.ndarray           # rad, where each kick landed
    kicks: np.ndarray            # Gamma at those phases


@dataclass
class IsfResult:
    nodes: dict
    f0: float
    band: int
    vreg: float
    code: int
    corner: str
    temp: float
    settings: dict
    bias: np.ndarray             # rows of (x, v(p1), v(p2), v(p3)) over one cycle
    seconds: float
    runs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------

def coefficients(gamma):
    """c0, |c1| and Gamma_rms of a Gamma sampled uniformly over one period.

    The series is Gamma(x) = c0/2 + sum of cn cos(n x + theta_n), as in the
    ISF theory of Hajimiri and Lee, so c0 is twice the mean.
    """
    gamma = _finite(gamma, "gamma")
    if gamma.size < 8:
        raise IsfError(f"gamma has {gamma.size} samples, at least 8 are needed")
    x = 2 * math.pi * np.arange(gamma.size) / gamma.size
    c0 = 2 * float(np.mean(gamma))
    c1 = 2 * float(abs(np.mean(gamma * np.exp(-1j * x))))
    rms = float(np.sqrt(np.mean(gamma ** 2)))
    return c0, c1, rms


def resample(phases, values, count=INSTANTS):
    """Periodic linear interpolation of Gamma onto count uniform phases."""
    phases = _finite(phases, "phases")
    values = _finite(values, "values")
    if phases.size != values.size or phases.size < 8:
        raise IsfError(f"{phases.size} phases and {values.size} values, at least 8 of each are needed")
    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    if np.any(np.diff(wrapped) <= 0):
        raise IsfError("two kicks landed on the same phase")
    grid = 2 * math.pi * np.arange(count) / count
    return np.interp(grid, wrapped, values, period=2 * math.pi)


def gamma_from_shift(shift, f0, kick_fraction=KICK_FRACTION):
    """Gamma from an edge advance (s) after a kick of kick_fraction * qmax.

    A positive charge that makes the edges come earlier advances the phase
    and gives a positive Gamma.
    """
    return 2 * math.pi * f0 * np.asarray(shift, dtype=float) / kick_fraction


def c0_from_shift(f_plus, f_minus, current, qmax):
    """c0 from the frequencies under +current and -current into a node.

    Each gives delta_omega = c0 * I / (2 * qmax), so their difference is c0 * I / qmax.
    """
    for name, value in (("f_plus", f_plus), ("f_minus", f_minus), ("current", current), ("qmax", qmax)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise IsfError(f"{name} is not a finite number: {value!r}")
    if current <= 0 or qmax <= 0 or f_plus <= 0 or f_minus <= 0:
        raise IsfError("current, qmax and both frequencies must be positive")
    return 2 * math.pi * (f_plus - f_minus) * qmax / current


# ------------------------------------------------------------------------------
# Waveforms and edges
# ------------------------------------------------------------------------------

def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise IsfError(f"{name} is not numeric") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise IsfError(f"{name} must be a one-dimensional array of finite numbers")
    return array


def read_waves(path, names):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale), checked against names."""
    if not os.path.isfile(path):
        raise IsfError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise IsfError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise IsfError(f"{path}: columns {header}, expected {list(names)}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise IsfError(f"{path}: a data line is not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise IsfError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise IsfError(f"{path}: NaN or infinite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise IsfError(f"{path}: time goes back")
    return {name: table[:, column] for column, name in enumerate(names)}


def edges(time, wave, level, direction):
    """Crossings of level, by the cubic through the four points around each.

    Linear interpolation errs by far more than the femtoseconds a 0.1 % kick
    moves an edge, so a cubic is used and solved by bisection.
    """
    time = _finite(time, "time")
    wave = _finite(wave, "wave")
    if time.size != wave.size or time.size < 4:
        raise IsfError("time and wave must have the same length, at least 4")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, wave = time[keep], wave[keep]
    if direction == "rise":
        hits = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    elif direction == "fall":
        hits = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    else:
        raise IsfError(f"direction must be 'rise' or 'fall', not {direction!r}")

    found = []
    for index in hits:
        low = max(0, min(index - 1, time.size - 4))
        span = slice(low, low + 4)
        origin = time[index]
        scale = time[index + 1] - time[index]
        poly = np.polyfit((time[span] - origin) / scale, wave[span] - level, 3)
        a, b = 0.0, 1.0
        fa = np.polyval(poly, a)
        if fa * np.polyval(poly, b) > 0:
            fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        else:
            for _ in range(50):
                middle = 0.5 * (a + b)
                fm = np.polyval(poly, middle)
                if fa * fm <= 0:
                    b = middle
                else:
                    a, fa = middle, fm
            fraction = 0.5 * (a + b)
        found.append(origin + fraction * scale)
    return np.array(found)


def all_edges(waves, level):
    """Rising and falling crossings of every ring node, each list sorted."""
    return {(node, direction): edges(waves["time"], waves[f"v({node})"], level, direction)
            for node in NODES for direction in ("rise", "fall")}


def frequency(edge_times):
    """Frequency from a least-squares line through a list of like edges."""
    edge_times = _finite(edge_times, "edges")
    if edge_times.size < 3:
        raise IsfError("a frequency needs at least three like edges")
    if np.any(np.diff(edge_times) <= 0):
        raise IsfError("edges are not in order")
    index = np.arange(edge_times.size)
    slope = np.polyfit(index, edge_times - edge_times[0], 1)[0]
    return 1 / slope


# ------------------------------------------------------------------------------
# Kick analysis
# ------------------------------------------------------------------------------

def kick_advances(reference, kicked, kick_times, period):
    """Edge advance (s) caused by each kick, with its settled value before it.

    reference and kicked map (node, direction) to edge times of the unkicked
    and the kicked run. The advance at an edge is its reference time less
    its kicked time. Each kick's advance is the mean over the last period
    before the next kick less the mean over the last period before it.
    """
    kick_times = _finite(kick_times, "kick_times")
    if kick_times.size < 2 or np.any(np.diff(kick_times) < 2 * period):
        raise IsfError("kicks must be at least two periods apart")
    times, advance = [], []
    for key, ref in reference.items():
        if key not in kicked:
            raise IsfError(f"kicked run has no {key} edges")
        other = kicked[key]
        count = min(ref.size, other.size)
        if count < 4 or abs(ref.size - other.size) > 1:
            raise IsfError(f"{key}: {ref.size} reference and {other.size} kicked edges")
        if np.max(np.abs(ref[:count] - other[:count])) > 0.25 * period:
            raise IsfError(f"{key}: kicked edges moved by more than a quarter period")
        times.append(ref[:count])
        advance.append(ref[:count] - other[:count])
    times = np.concatenate(times)
    advance = np.concatenate(advance)

    ends = np.append(kick_times[1:], kick_times[-1] + np.min(np.diff(kick_times)))

    def settled(end):
        window = (times >= end - period) & (times < end)
        if np.count_nonzero(window) < 3:
            raise IsfError(f"too few edges in the period before {end:.4e} s")
        return float(np.mean(advance[window]))

    before = np.array([settled(start) for start in kick_times])
    after = np.array([settled(end) for end in ends])
    if times.max() < ends[-1] - 0.5 * period:
        raise IsfError("the run ends before the last kick has settled")
    return after - before, before


def node_gamma(reference, kicked, kick_times, kick_fraction=KICK_FRACTION, instants=INSTANTS):
    """Gamma of one node from the edges of the unkicked and the kicked run.

    Returns Gamma on instants uniform phases, and the phase where each kick
    landed with the Gamma found there. x = 0 at the rising p1 crossing.
    """
    if ("p1", "rise") not in reference:
        raise IsfError("the reference run has no rising p1 edges")
    ref_rises = reference[("p1", "rise")]
    f_ref = frequency(ref_rises)
    advance, before = kick_advances(reference, kicked, kick_times, 1 / f_ref)
    gamma = gamma_from_shift(advance, f_ref, kick_fraction)

    # phase of each kick against the kicked run's own preceding p1 rise
    previous = np.searchsorted(ref_rises, kick_times) - 1
    if np.any(previous < 0):
        raise IsfError("a kick comes before the first rising p1 edge")
    landed = 2 * math.pi * f_ref * (np.asarray(kick_times) - (ref_rises[previous] - before))
    return resample(landed, gamma, instants), np.mod(landed, 2 * math.pi), gamma


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _elements(netlist, cell="ring"):
    """(name, nodes, rest) of every element of one subcircuit in a netlist file."""
    if not os.path.isfile(netlist):
        raise IsfError(f"{netlist}: no such file")
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not found:
        raise IsfError(f"{netlist}: no {cell} subcircuit")
    elements = []
    for line in found[0].splitlines()[1:-1]:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*+":
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            count = next((k for k, field in enumerate(fields) if field.lower().startswith("sky130_")), None)
            if count is None:
                raise IsfError(f"{netlist}: cannot read the nodes of {fields[0]}")
            nodes = [node.lower() for node in fields[1:count]]
            rest = fields[count:]
        elif kind in "crl":
            nodes = [node.lower() for node in fields[1:3]]
            rest = fields[3:]
        else:
            nodes = [node.lower() for node in fields[1:5]]
            rest = fields[5:]
        elements.append((fields[0], nodes, rest))
    return elements


def _schematic_dummies(elements, source):
    """Dummy loads on source in a netlist without parasitics.

    The dummies are the elements reached from source through nodes of their
    own, leaving out every element that touches another ring node, a band or
    trim line, or a node of such an element. The ring node's own wire
    estimate is left out, since the target has one of its own.
    """
    rails = set(RAILS)
    control = re.compile(r"^(band|trim)\d(_b)?$")

    # stage elements and their internal nodes
    blocked = set(NODES) - {source}
    stage = set()
    changed = True
    while changed:
        changed = False
        for name, nodes, _ in elements:
            if name not in stage and (set(nodes) & blocked or any(control.match(node) for node in nodes)):
                stage.add(name)
                blocked |= set(nodes) - rails - {source}
                changed = True

    # dummies, reached from source through their own nodes
    own = {source}
    dummies = []
    changed = True
    while changed:
        changed = False
        for name, nodes, rest in elements:
            taken = name in stage or any(name == entry[0] for entry in dummies)
            if taken or not set(nodes) & own or name.lower() == f"cw_{source}":
                continue
            dummies.append((name, nodes, rest))
            own |= set(nodes) - rails
            changed = True
    return dummies


def _signature(rest):
    """(model, W, L) of a device line's model and parameters, with W taken from a res_*_0pNN name."""
    model = rest[0].lower()
    values = {}
    for item in rest[1:]:
        key, _, value = item.partition("=")
        if value:
            try:
                values[key.lower()] = round(float(value), 4)
            except ValueError:
                pass
    width = re.match(r"^(.*)_(\d+)p(\d+)$", model)
    if width and "res_" in model:
        model = width[1]
        values.setdefault("w", round(float(f"{width[2]}.{width[3]}"), 4))
    return model, values.get("w"), values.get("l")


def _orders(count, model):
    """Terminal orders under which two devices of one model are the same connection."""
    if "fet" in model and count == 4:
        return [(0, 1, 2, 3), (2, 1, 0, 3)]
    if count >= 2:
        swapped = (1, 0) + tuple(range(2, count))
        return [tuple(range(count)), swapped]
    return [tuple(range(count))]


def _match(wanted, candidates, mapping, used):
    """Candidates that connect like wanted under mapping, each with the nodes it would add."""
    name, nodes, rest = wanted
    signature = _signature(rest)
    taken = set(mapping.values())
    found = []
    for other, other_nodes, other_rest in candidates:
        if other in used or len(other_nodes) != len(nodes) or _signature(other_rest) != signature:
            continue
        for order in _orders(len(nodes), signature[0]):
            added = {}
            for position, node in enumerate(nodes):
                actual = other_nodes[order[position]]
                if node in mapping:
                    if mapping[node] != actual:
                        break
                elif actual in taken or actual in NODES or actual in RAILS or added.get(node, actual) != actual:
                    break
                else:
                    added[node] = actual
            else:
                found.append((other, added))
                break
    return found


def mirrored_loads(netlist, source="p2", target="p1", schematic=SCHEMATIC):
    """The ring's dummy loads on source, copied from netlist onto target at the top level.

    The dummies are picked by the schematic's instances and found in netlist
    by model, size and connection, each from a node already matched, so that
    a coupling capacitor in the extracted ring cannot hide one. Every
    parasitic capacitor on a dummy's own node goes with it. Its far end
    moves round the ring with the copy when it is a ring node, and goes to
    ground when it is a node inside a stage.
    """
    wanted = [entry for entry in _schematic_dummies(_elements(schematic), source) if entry[0][0] in "xX"]
    if not wanted:
        raise IsfError(f"{schematic}: no dummy load on {source}")
    elements = _elements(netlist)
    devices = [entry for entry in elements if entry[0][0] in "xX"]
    capacitors = [entry for entry in elements if entry[0][0] in "cC"]

    # devices, each matched from a node already known
    mapping = {node: node for node in RAILS}
    mapping[source] = source
    used = {}
    waiting = list(wanted)
    while waiting:
        progress = False
        for entry in list(waiting):
            if not set(entry[1]) - set(RAILS) & set(mapping):
                continue
            found = _match(entry, devices, mapping, used)
            if len(found) > 1:
                continue
            if not found:
                raise IsfError(f"{netlist}: no device connects like {entry[0]} of the schematic")
            other, added = found[0]
            used[other] = entry[0]
            mapping.update(added)
            waiting.remove(entry)
            progress = True
        if not progress:
            raise IsfError(f"{netlist}: {', '.join(entry[0] for entry in waiting)} cannot be told apart")

    # copies, with every parasitic capacitor on the dummies' own nodes
    inner = set(mapping.values()) - set(RAILS) - {source}
    shift = NODES.index(target) - NODES.index(source)
    rotate = {node: NODES[(index + shift) % len(NODES)] for index, node in enumerate(NODES)}

    def renamed(node):
        if node in inner:
            return f"{node}_{target}"
        if node in rotate:
            return rotate[node]
        return "vreg" if node == "vreg" else "0"

    lines = []
    for name, nodes, rest in devices + capacitors:
        if name in used or (name[0] in "cC" and set(nodes) & inner):
            label = used.get(name, "parasitic")
            lines.append("  ".join([f"{name}_{target}"] + [renamed(node) for node in nodes] + rest
                                   + [f"$ as {name} ({label})"]))
    return lines


def ring_body(band, vreg, code, vdd, netlist, cell="ring", ports=()):
    """The ring on a stiff vreg, with copies on p1 of the dummy loads that p2 carries."""
    lines = [f"Vreg      vreg      0  {vreg:.6g}"]
    lines += [f"Vband{k}    band{k}    0  {vdd * ((band >> k) & 1):g}" for k in range(3)]
    lines += [f"Vtrim{k}    trim{k}    0  {vdd * ((code >> k) & 1):g}" for k in range(4)]
    lines.append("Xring     vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0 "
                 + "".join(f"{port} " for port in ports) + f" {cell}")
    lines.append("* p1 loads, copied from the dummies on p2")
    lines += mirrored_loads(netlist)
    return "\n".join(lines)


def _options(reltol):
    return f".options reltol={reltol:g} vntol={VNTOL:g} abstol={ABSTOL:g} chgtol=1e-18 method=trap"


def _pwl(name, node, times, amplitude, width):
    """Current source into node with a triangle of the given peak at each time."""
    points = ["0 0"]
    for start in times:
        points += [f"{start - width / 2:.15e} 0", f"{start:.15e} {amplitude:.6e}",
                   f"{start + width / 2:.15e} 0"]
    return f"I{name}  0  {node}  PWL(" + " ".join(points) + ")"


def _transient(site, name, body, stop, start, tmax, reltol):
    """Run one transient of the ring and return its waveforms after start."""
    deck = f"""{body}
* start-up kick, since the DC point is metastable
Istart    0  p1  PWL(0 0 10p 0 20p 100u 60p 100u 70p 0)
{_options(reltol)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
tran {tmax:.6e} {stop:.9e} {start:.9e} {tmax:.6e}
wrdata {name}.txt v(p1) v(p2) v(p3)
.endc"""
    spice.run(site, name, deck, stop=stop)
    return read_waves(site["dir"] / f"{name}.txt", ("time", "v(p1)", "v(p2)", "v(p3)"))


def bias_points(waves, f0, level, count=BIAS_POINTS):
    """Node voltages at count instants of the last whole cycle, x = 0 at a rising p1."""
    rises = edges(waves["time"], waves["v(p1)"], level, "rise")
    if rises.size < 2:
        raise IsfError("fewer than two rising p1 edges for the bias points")
    period = 1 / f0
    start = rises[-1] if rises[-1] + period <= waves["time"][-1] else rises[-2]
    x = 2 * math.pi * np.arange(count) / count
    instants = start + x / (2 * math.pi) * period
    rows = [x] + [np.interp(instants, waves["time"], waves[f"v({node})"]) for node in NODES]
    return np.column_stack(rows)


def frozen_body(band, vreg, code, vdd, netlist):
    """The ring with p1, p2 and p3 held by sources, for AC and noise at a bias point."""
    return ring_body(band, vreg, code, vdd, netlist) + "\n" + "\n".join(
        f"Vhold_{node}  {node}  0  dc 0  ac 0" for node in NODES)


def node_capacitance(site, band, vreg, code, bias, f0, name="isf_cnode"):
    """Mean capacitance of each node over the cycle, from AC admittance at f0.

    Each node in turn is driven by a 1 V AC source while the other two are
    held at AC ground, at every bias point, and C = Im(Y) / omega. The
    coupling capacitance between nodes is therefore counted once.
    """
    body = frozen_body(band, vreg, code, site["vdd"], site["netlist"])
    lines = []
    for _, *levels in bias:
        lines += [f"alter Vhold_{node} dc = {level:.6f}" for node, level in zip(NODES, levels)]
        for driven in NODES:
            lines += [f"alter @Vhold_{node}[acmag] = {int(node == driven)}" for node in NODES]
            lines += [f"ac lin 1 {f0:.6e} {f0:.6e}",
                      f"let cnode = imag(-i(Vhold_{driven}))/(2*pi*{f0:.6e})",
                      "print cnode"]
    count = len(bias) * len(NODES)
    deck = f"""{body}
.options reltol=1e-6
.control
set num_threads=1
{chr(10).join(lines)}
.endc"""
    text = spice.run(site, name, deck)
    found = [float(value) for value in re.findall(rf"(?im)^\s*cnode\s*=\s*({spice.NUMBER})", text)]
    if len(found) != count:
        raise IsfError(f"{name}: {len(found)} capacitances printed, {count} expected")
    table = np.array(found).reshape(len(bias), len(NODES))
    if np.any(table <= 0):
        raise IsfError(f"{name}: a node capacitance is not positive")
    return {node: float(np.mean(table[:, column])) for column, node in enumerate(NODES)}


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def prerun(site, band, vreg, code, name, periods, reltol=RELTOL, steps=STEPS):
    """Free-running ring from start-up: its waveforms, f0 over the later half, and those rising p1 edges."""
    tmax = 1 / (F_GUESS * steps)
    stop = periods / F_GUESS
    waves = _transient(site, name, ring_body(band, vreg, code, site["vdd"], site["netlist"]), stop, 0.0, tmax, reltol)
    return (waves,) + later_half(waves, vreg, name)


def later_half(waves, vreg, name):
    """f0 and the rising p1 edges over the later half of a run from start-up."""
    rises = edges(waves["time"], waves["v(p1)"], vreg / 2, "rise")
    late = rises[rises > waves["time"][-1] / 2]
    if late.size < 3:
        raise IsfError(f"{name}: {late.size} rising p1 edges in the second half, the ring is too slow "
                       f"or does not start")
    return frequency(late), late


def extract(site, band, vreg, code, nodes=NODES, instants=INSTANTS, steps=STEPS, reltol=RELTOL,
            spacing=SPACING, warmup=WARMUP, kick_fraction=KICK_FRACTION, workers=1, name="isf",
            pre=None, capacitance=None):
    """ISF of each ring node at one band, vreg and trim code.

    The runs are a pre-run for f0 and the bias points, an AC run for each
    node's capacitance, one unkicked reference, and one kicked run a node.
    pre, the waveforms of a free-running run from start-up at the same band,
    vreg and code, stands in for the pre-run, and capacitance, each node's
    capacitance at that run's bias points, for the AC run.
    """
    started = clock.time()
    label = f"{name}_c{code}"
    if pre is None:
        waves, f0, rises = prerun(site, band, vreg, code, f"{label}_pre", warmup + 8, reltol, steps)
    else:
        waves = pre
        f0, rises = later_half(waves, vreg, f"{label}_pre")
    period = 1 / f0
    bias = bias_points(waves, f0, vreg / 2)
    if capacitance is None:
        cnode = node_capacitance(site, band, vreg, code, bias, f0, f"{label}_cnode")
    else:
        missing = [node for node in NODES if not capacitance.get(node, 0) > 0]
        if missing:
            raise IsfError(f"{label}: no positive capacitance given for {', '.join(missing)}")
        cnode = dict(capacitance)

    # kick schedule, the pre-run's last rising p1 edge carried back to the warm-up's end
    origin = rises[-1] + round(warmup - rises[-1] / period) * period
    phases = 2 * math.pi * np.arange(instants) / instants
    kick_times = origin + period * (spacing * np.arange(instants) + phases / (2 * math.pi))
    stop = kick_times[-1] + (spacing + 0.5) * period
    start = origin - 2 * period
    tmax = period / steps
    width = KICK_WIDTH * period

    body = ring_body(band, vreg, code, site["vdd"], site["netlist"])
    jobs = {"ref": _pwl("kick", "p1", kick_times, 0.0, width)}
    for node in nodes:
        peak = 2 * kick_fraction * cnode[node] * vreg / width
        jobs[node] = _pwl("kick", node, kick_times, peak, width)

    def run(item):
        key, source = item
        return key, _transient(site, f"{label}_{key}", body + "\n" + source, stop, start, tmax, reltol)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = dict(pool.map(run, jobs.items()))

    level = vreg / 2
    reference = all_edges(runs["ref"], level)
    f_ref = frequency(reference[("p1", "rise")])
    results = {}
    for node in nodes:
        uniform, landed, gamma = node_gamma(reference, all_edges(runs[node], level), kick_times,
                                            kick_fraction, instants)
        c0, c1, rms = coefficients(uniform)
        results[node] = NodeIsf(node, c0, c1, rms, uniform, cnode[node], cnode[node] * vreg, landed, gamma)

    settings = dict(reltol=reltol, vntol=VNTOL, abstol=ABSTOL, steps=steps, tmax=tmax,
                    spacing=spacing, warmup=warmup, instants=instants, kick_fraction=kick_fraction,
                    kick_width=width, method="trap")
    return IsfResult(results, f_ref, band, vreg, code, site["corner"], site["temp"], settings, bias,
                     clock.time() - started, runs=sorted(jobs), capacitance=cnode)


# ------------------------------------------------------------------------------
# DC cross-check
# ------------------------------------------------------------------------------

def dc_shift(site, band, vreg, code, f0, node="p1", current=DC_CURRENT, steps=STEPS, reltol=RELTOL,
             name="isf_dc", periods=DC_PERIODS):
    """Frequencies of the ring under +current and -current of DC into node."""
    label = f"{name}_c{code}_{node}"
    period = 1 / f0
    stop = (WARMUP + periods) * period
    start = (WARMUP - 1) * period
    found = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        body = ring_body(band, vreg, code, site["vdd"], site["netlist"]) + f"\nIdc  0  {node}  {sign * current:.6e}"
        waves = _transient(site, f"{label}_{tag}", body, stop, start, period / steps, reltol)
        found.append(frequency(edges(waves["time"], waves["v(p1)"], vreg / 2, "rise")))
    return tuple(found)


def dc_shift_c0(site, band, vreg, code, node="p1", current=DC_CURRENT, steps=STEPS, reltol=RELTOL,
                name="isf_dc", periods=DC_PERIODS):
    """c0 of one node from the frequency shift under +current and -current of DC."""
    label = f"{name}_c{code}_{node}"
    waves, f0, _ = prerun(site, band, vreg, code, f"{label}_pre", 16, reltol, steps)
    bias = bias_points(waves, f0, vreg / 2)
    cnode = node_capacitance(site, band, vreg, code, bias, f0, f"{label}_cnode")[node]
    f_plus, f_minus = dc_shift(site, band, vreg, code, f0, node, current, steps, reltol, name, periods)
    return c0_from_shift(f_plus, f_minus, current, cnode * vreg)


def predicted_dc_shift(c0, current, qmax):
    """f(+current) - f(-current) in Hz, from delta_omega = c0 * I / (2 * qmax) for each sign."""
    return c0 * current / (qmax * 2 * math.pi)


# ------------------------------------------------------------------------------
# Gate offset known answer
# ------------------------------------------------------------------------------

def stage_device(netlist, node, kind="nfet"):
    """(instance, model) of the stage device of one kind whose drain is node.

    Its gate is the ring node before node and its source the rail, so a
    dummy load or trim finger on node is never taken.
    """
    rail = "vss" if kind == "nfet" else "vreg"
    gate = NODES[NODES.index(node) - 1]
    found = []
    for name, nodes, rest in _elements(netlist):
        if name[0] not in "xX" or len(nodes) != 4 or kind not in rest[0].lower():
            continue
        if nodes[1] == gate and {nodes[0], nodes[2]} == {node, rail}:
            found.append((name.lower(), rest[0].lower()))
    if len(found) != 1:
        raise IsfError(f"{netlist}: {len(found)} {kind} devices drive {node} from {gate}, one expected")
    return found[0]


def offset_cell(netlist, instance, cell="ring", renamed="ring_offset", port="gate_offset"):
    """The ring subcircuit again as renamed, with the gate of instance brought out on port."""
    if not os.path.isfile(netlist):
        raise IsfError(f"{netlist}: no such file")
    with open(netlist) as handle:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", handle.read())
    if not found:
        raise IsfError(f"{netlist}: no {cell} subcircuit")
    lines = found[0].splitlines()
    header = lines[0].split()
    if header[1].lower() != cell or any(line.lstrip().startswith("+") for line in lines[1:]):
        raise IsfError(f"{netlist}: the {cell} subcircuit header or a device line is continued")
    changed = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance:
            fields[2] = port
            lines[index] = " ".join(fields)
            changed += 1
    if changed != 1:
        raise IsfError(f"{netlist}: {changed} lines of {instance}, one expected")
    lines[0] = " ".join([".subckt", renamed] + header[2:] + [port])
    lines[-1] = f".ends {renamed}"
    return "\n".join(lines)


def gate_offset_shift(site, band, vreg, code, f0, instance, offset, steps=STEPS, reltol=RELTOL,
                      name="isf_gate", periods=DC_PERIODS):
    """Frequencies of the ring under +offset and -offset in series with one device's gate."""
    gate = None
    for entry_name, nodes, _ in _elements(site["netlist"]):
        if entry_name.lower() == instance:
            gate = nodes[1]
    if gate is None:
        raise IsfError(f"{site['netlist']}: no device {instance}")
    cell = offset_cell(site["netlist"], instance)
    period = 1 / f0
    stop = (WARMUP + periods) * period
    start = (WARMUP - 1) * period
    found = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        body = (cell + "\n" + ring_body(band, vreg, code, site["vdd"], site["netlist"], "ring_offset", ("gate",))
                + f"\nVoffset  gate  {gate}  dc {sign * offset:.6e}")
        waves = _transient(site, f"{name}_c{code}_{instance}_{tag}", body, stop, start, period / steps, reltol)
        found.append(frequency(edges(waves["time"], waves["v(p1)"], vreg / 2, "rise")))
    return tuple(found)


def device_gm(site, band, vreg, code, bias, instance, model, name="isf_gm"):
    """gm of one ring device at each frozen bias point."""
    body = frozen_body(band, vreg, code, site["vdd"], site["netlist"])
    vector = f"@m.xring.{instance}.m{model}[gm]"
    lines = []
    for _, *levels in bias:
        lines += [f"alter Vhold_{node} dc = {level:.6f}" for node, level in zip(NODES, levels)]
        lines += ["op", f"print {vector}"]
    deck = f"""{body}
.control
set num_threads=1
{chr(10).join(lines)}
.endc"""
    text = spice.run(site, f"{name}_c{code}_{instance}", deck)
    found = re.findall(rf"(?im)^\s*{re.escape(vector)}\s*=\s*({spice.NUMBER})", text)
    if len(found) != len(bias):
        raise IsfError(f"{name}: {len(found)} gm values of {instance} printed, {len(bias)} expected")
    gm = np.array([float(value) for value in found])
    if np.any(gm < 0) or not np.any(gm > 0):
        raise IsfError(f"{name}: gm of {instance} is negative or zero all cycle")
    return gm


def effective_gm(gamma, phases, gm):
    """Mean over the cycle of Gamma(x) * gm(x), with gm at bias-point phases carried onto Gamma's grid."""
    gamma = _finite(gamma, "gamma")
    phases = _finite(phases, "phases")
    gm = _finite(gm, "gm")
    if phases.size != gm.size or phases.size < 8 or gamma.size < 8:
        raise IsfError(f"{gamma.size} Gamma, {phases.size} phases and {gm.size} gm values, at least 8 of each")
    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    grid = 2 * math.pi * np.arange(gamma.size) / gamma.size
    return float(np.mean(gamma * np.interp(grid, wrapped[order], gm[order], period=2 * math.pi)))


def predicted_gate_shift(gamma_gm, offset, qmax):
    """f(+offset) - f(-offset) in Hz for a source in series with an NMOS gate.

    The offset adds gm * offset to the drain current, which flows out of the
    node, so the injected current is -gm(x) * offset.
    """
    return -2 * offset * gamma_gm / (qmax * 2 * math.pi)


# ------------------------------------------------------------------------------
# Sideband known answer
# ------------------------------------------------------------------------------

def _blackman_harris(count):
    n = np.arange(count) / (count - 1)
    return (0.35875 - 0.48829 * np.cos(2 * math.pi * n) + 0.14128 * np.cos(4 * math.pi * n)
            - 0.01168 * np.cos(6 * math.pi * n))


def sidebands(time, wave, offset, f0=None, points=64):
    """Lower and upper sideband at f0 -+ offset against the carrier, as amplitude ratios.

    The window spans a whole number of offset periods, at least four, so that
    the carrier's leakage under the 4-term Blackman-Harris window stays below
    -92 dB at the sidebands. f0 comes from the rising crossings of the mean
    when it is not given.
    """
    time = _finite(time, "time")
    wave = _finite(wave, "wave")
    if time.size != wave.size or time.size < 16:
        raise IsfError("time and wave must have the same length, at least 16")
    if not offset > 0:
        raise IsfError("offset must be positive")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, wave = time[keep], wave[keep]
    if f0 is None:
        f0 = frequency(edges(time, wave, float(np.mean(wave)), "rise"))
    if not offset < f0 / 2:
        raise IsfError("offset must be below half the carrier")
    periods = math.floor((time[-1] - time[0]) * offset)
    if periods < 4:
        raise IsfError(f"the wave spans {periods} offset periods, at least 4 are needed")
    span = periods / offset
    count = int(math.ceil(span * f0 * points))
    grid = time[-1] - span + np.arange(count) * span / count
    samples = np.interp(grid, time, wave)
    samples = (samples - np.mean(samples)) * _blackman_harris(count)

    def tone(f):
        return abs(np.sum(samples * np.exp(-2j * math.pi * f * (grid - grid[0]))))

    carrier = tone(f0)
    if carrier <= 0:
        raise IsfError("no carrier")
    return tone(f0 - offset) / carrier, tone(f0 + offset) / carrier, f0


def predicted_sideband(c1, current, qmax, offset):
    """Sideband of a current at f0 + offset against the carrier, c1 * I / (4 * qmax * domega)."""
    return c1 * current / (4 * qmax * 2 * math.pi * offset)


def injection_sidebands(site, band, vreg, code, offsets, current, node="p1", observe="p1",
                        periods=6, steps=STEPS, reltol=RELTOL, name="isf_sideband", f0=None):
    """Sidebands on observe for a sine of current at f0 + offset into node, for each offset.

    Every offset has its own source in one run, which lasts periods of the
    lowest offset. Returns (lower, upper, carrier, actual offset) for each
    offset. f0 comes from a pre-run when it is not given.
    """
    offsets = tuple(offsets)
    if not offsets or len(set(offsets)) != len(offsets) or min(offsets) <= 0:
        raise IsfError(f"offsets {offsets!r} must be distinct and positive")
    label = f"{name}_c{code}_{node}_" + "_".join(f"{offset / 1e6:g}" for offset in offsets)
    label = (label + "mhz").replace(".", "p")
    if f0 is None:
        _, f0, _ = prerun(site, band, vreg, code, f"{label}_pre", WARMUP + 8, reltol, steps)
    start = WARMUP / f0
    stop = start + (periods + 0.5) / min(offsets)
    body = ring_body(band, vreg, code, site["vdd"], site["netlist"]) + "".join(
        f"\nIinj{index}  0  {node}  SIN(0 {current:.6e} {f0 + offset:.9e} {start / 2:.6e})"
        for index, offset in enumerate(offsets))
    waves = _transient(site, label, body, stop, start, 1 / (f0 * steps), reltol)
    wave = waves[f"v({observe})"]
    carrier = frequency(edges(waves["time"], wave, vreg / 2, "rise"))
    found = {}
    for offset in offsets:
        actual = f0 + offset - carrier
        lower, upper, _ = sidebands(waves["time"], wave, actual, f0=carrier)
        found[offset] = (lower, upper, carrier, actual)
    return found
