# ---------------------------------------------------------------------------
# gibfold/headroom.py: saturation margins from ngspice show output
# ---------------------------------------------------------------------------

import math
import re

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
