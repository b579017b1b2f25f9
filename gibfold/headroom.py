# ---------------------------------------------------------------------------
# gibfold/headroom.py: saturation margins from ngspice output
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

# The balancing pairs of folders 1 and 2 are held switched, in triode by design
HELD = frozenset({"core.xma1_4", "core.xmb1_4", "core.xma2_4", "core.xmb2_4"})

# A differential pair is judged only at operating points within this many
# LSB of its own transition: the trim span and 1 LSB more. Farther out than
# its switching half-range (about 3 LSB) it is switched, and its on side
# works as a switch.
PAIR_WINDOW = 4

# Transitions of the preamps and of the coarse paths
PREAMP_TRANSITIONS = {"prehi": 66, "prelo": -2, "premsbhi": 40, "premsblo": 24,
                      **{f"pre{q}": 2 + 4 * q for q in range(16)}}
PATH_TRANSITIONS = {"pathmsbhi": 40, "pathmsblo": 24}

PARAMETERS = ("id", "vds", "vdsat")


def read_margins(text):
    """Operating points from the bench's show output, as {point: {device: {id, vds, vdsat}}}.

    The bench writes 'point P' before each operating point and 'device NAME'
    before each show, because show cuts long device names short.
    """
    points, point, device = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "point" and len(words) == 2:
            point = float(words[1])
            if point in points:
                raise ValueError(f"line {number}: point {words[1]} appears twice")
            points[point] = {}
        elif words[0] == "device" and len(words) == 2 and not words[1].startswith("m."):
            if point is None:
                raise ValueError(f"line {number}: device before any point")
            device = words[1]
            if device in points[point]:
                raise ValueError(f"line {number}: {device} appears twice at point {point:g}")
            points[point][device] = {}
        elif words[0] in PARAMETERS and len(words) == 2:
            if device is None:
                raise ValueError(f"line {number}: {words[0]} before any device")
            value = float(words[1])
            if not math.isfinite(value):
                raise ValueError(f"line {number}: {words[0]} of {device} is not finite")
            points[point][device][words[0]] = value
    if not points:
        raise ValueError("no operating point in the margins file")
    for point, devices in points.items():
        if not devices:
            raise ValueError(f"point {point:g} holds no device")
        for device, values in devices.items():
            missing = [name for name in PARAMETERS if name not in values]
            if missing:
                raise ValueError(f"{device} at point {point:g} lacks {', '.join(missing)}")
    return points


def pair_transition(device):
    """Transition of the differential pair that a device belongs to, or None for any other device.

    Folder f, pair p sits at transition 2 + 4f + 16p, and the balancing
    pairs of folders 0 and 3 at 66 and -2. The replica preamps have no
    transition of their own and are judged at every point.
    """
    match = re.fullmatch(r"core\.xm[ab](\d)_(\d)", device)
    if match:
        folder, pair = int(match[1]), int(match[2])
        if pair < 4:
            return 2 + 4 * folder + 16 * pair
        return {0: 66, 3: -2}[folder]
    match = re.fullmatch(r"(path\w+)\.xm[ab]", device)
    if match:
        return PATH_TRANSITIONS[match[1]]
    match = re.fullmatch(r"(\w+)\.xm[1-4]", device)
    if match and match[1] in PREAMP_TRANSITIONS:
        return PREAMP_TRANSITIONS[match[1]]
    return None


def margins(points):
    """Saturation margin |vds| - |vdsat| in volts of every judged device, as {(point, device): margin}.

    Points are input levels in LSB from mid-scale, so transition j sits at j - 32.
    """
    judged = {}
    for point, devices in points.items():
        for device, values in devices.items():
            if device in HELD:
                continue
            transition = pair_transition(device)
            if transition is not None and abs(point + 32 - transition) > PAIR_WINDOW:
                continue
            judged[(point, device)] = abs(values["vds"]) - abs(values["vdsat"])
    if not judged:
        raise ValueError("no device was judged")
    return judged


def worst(judged):
    """The least margin, with its point and device."""
    (point, device), margin = min(judged.items(), key=lambda item: (item[1], item[0][0], item[0][1]))
    return margin, point, device


# ---------------------------------------------------------------------------
# Comparators during evaluation
# ---------------------------------------------------------------------------

# The winner's side leaves saturation by design: its latch node rises to
# VDD, so its cascode goes into triode and its copy device carries no
# current. Only the loser's copy device and cascode are judged.
EVALUATED = ("xmout", "xmocas")

# Latch split in volts at the end of an evaluation that counts as a decision
RESOLVED = 0.5


def read_columns(text):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as {name: array}."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("the evaluation file is empty")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError("the evaluation file holds no time point")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise ValueError(f"line {number}: {len(row)} values for {len(names)} vectors")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError("the evaluation file holds a value that is not finite")
    if len(set(names)) != len(names):
        raise ValueError("a vector appears twice in the evaluation file")
    return {name: data[:, n] for n, name in enumerate(names)}


def column(columns, name):
    if name not in columns:
        raise ValueError(f"the evaluation file lacks {name}")
    return columns[name]


def evaluations(time, clock):
    """Start and end time of each evaluation, where the clock is above half its swing."""
    swing = clock.max() - clock.min()
    if swing < 1.0:
        raise ValueError(f"the clock swings {swing:.3f} V and never evaluated")
    high = clock > clock.min() + swing / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    windows, start = [], None
    for edge in edges:
        if high[edge + 1]:
            start = edge + 1
        elif start is not None:
            windows.append((time[start], time[edge]))
            start = None
    return windows


def device_margin(columns, comparator, device):
    name = f"@m.{comparator}.{device}.msky130_fd_pr__pfet_01v8_lvt"
    return np.abs(column(columns, f"{name}[vds]")) - np.abs(column(columns, f"{name}[vdsat]"))


def evaluation_margins(columns, comparators, levels, both_ways):
    """Least margin of each loser device over each evaluation, as {(level, device): margin}.

    levels holds the input level in LSB of each evaluation, in order. Every
    comparator must resolve each evaluation, and those in both_ways must
    lose once on each side.
    """
    time = column(columns, "time")
    windows = evaluations(time, column(columns, "clk_buf"))
    if len(windows) != len(levels):
        raise ValueError(f"{len(windows)} evaluations ended in the run, expected {len(levels)}")
    judged, lost = {}, {comparator: set() for comparator in comparators}
    for level, (start, end) in zip(levels, windows):
        inside = (time >= start) & (time <= end)
        last = np.flatnonzero(inside)[-1]
        for comparator in comparators:
            positive = column(columns, f"{comparator}.latchp")
            negative = column(columns, f"{comparator}.latchn")
            split = positive[last] - negative[last]
            if abs(split) < RESOLVED:
                raise ValueError(f"{comparator} did not resolve at {level:+g} LSB ({split:.3f} V at the end)")
            side = "n" if split > 0 else "p"
            lost[comparator].add(side)
            for device in EVALUATED:
                margin = device_margin(columns, comparator, device + side)[inside]
                judged[(level, f"comparator.{comparator}.{device}{side}")] = float(margin.min())
    for comparator in both_ways:
        if lost[comparator] != {"p", "n"}:
            raise ValueError(f"{comparator} lost only on side {''.join(sorted(lost[comparator]))}")
    return judged


# ---------------------------------------------------------------------------
# Names of the extracted core's devices
# ---------------------------------------------------------------------------

def core_names(netlist):
    """Schematic-style names of the extracted core's devices, as {"core.x12": "core.xma1_4", ...}.

    The extraction numbers its devices X0, X1 and so on. Each one is named
    here from its nets: a tail has VTAIL on its gate and drains a tail node
    tf<f>_<p>; a pair device sits on a tail node with a P input (or VSS) on
    MA's gate and an N input (or VCAS) on MB's; a division unit has VCAS on
    its gate and a folder output on its source. Tail fingers and units get
    a running index. Dummies, with every terminal on VSS, are left out.
    """
    lines = netlist.splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if re.match(r"\.subckt\s+gibfold_core\s", line, re.I))
    except StopIteration:
        raise ValueError("the netlist holds no gibfold_core") from None
    names, count = {}, {}
    for line in lines[start + 1:]:
        if re.match(r"\.ends", line, re.I):
            break
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        if len(words) < 6:
            raise ValueError(f"cannot read core device line: {line}")
        device, drain, gate, source = words[0].lower(), words[1], words[2], words[3]
        ends = {drain, source}
        tail = next((re.fullmatch(r"tf(\d)_(\d)", net) for net in ends if re.fullmatch(r"tf(\d)_(\d)", net)), None)
        output = next((re.fullmatch(r"f([pn])(\d)", net) for net in ends if re.fullmatch(r"f([pn])(\d)", net)), None)
        if ends | {gate} == {"VSS"}:
            continue
        if gate == "VTAIL" and tail:
            base = f"core.xmt{tail[1]}_{tail[2]}"
        elif tail and output and (gate.endswith("P") or gate == "VSS"):
            base = f"core.xma{tail[1]}_{tail[2]}"
        elif tail and output and (gate.endswith("N") or gate == "VCAS"):
            base = f"core.xmb{tail[1]}_{tail[2]}"
        elif gate == "VCAS" and output:
            base = f"core.xmd{output[2]}{output[1]}"
        else:
            raise ValueError(f"core device {words[0]} has no known role: {line}")
        if base.startswith(("core.xmt", "core.xmd")):
            index = count.get(base, 0)
            count[base] = index + 1
            names[f"core.{device}"] = f"{base}[{index}]" if base.startswith("core.xmd") else f"{base}.{index}"
        else:
            if base in names.values():
                raise ValueError(f"two core devices are both {base}")
            names[f"core.{device}"] = base
    if not names:
        raise ValueError("gibfold_core holds no device")
    return names


def rename_core(points, names):
    """Operating points with the extracted core's devices renamed and its dummies dropped."""
    renamed = {}
    for point, devices in points.items():
        renamed[point] = {}
        for device, values in devices.items():
            if re.fullmatch(r"core\.x\d+", device):
                if device in names:
                    renamed[point][names[device]] = values
                continue
            renamed[point][device] = values
        shown = {device for device in devices if re.fullmatch(r"core\.x\d+", device)}
        if shown and set(names) - shown:
            raise ValueError(f"point {point:g} lacks core devices {sorted(set(names) - shown)[:3]}")
    return renamed
