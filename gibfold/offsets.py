# ---------------------------------------------------------------------------
# gibfold/offsets.py: comparator current offsets by parallel bisection
# ---------------------------------------------------------------------------

import numpy as np

WARM_UP     = 1
BISECTIONS  = 10


def start(centres, reach):
    """Search state for comparators whose input current is centred by an
    injection of centres[k] (A) and searched over +/- reach (A)."""
    centres = [float(value) for value in centres]
    if not centres or not all(np.isfinite(centres)):
        raise ValueError("centres must be finite injections, one a comparator")
    if not reach > 0:
        raise ValueError(f"reach must be a positive current, got {reach}")
    return {"centres": centres, "reach": float(reach), "log": [], "pending": None,
            "lower": None, "upper": None, "polarity": None}


def cycles():
    return WARM_UP + 2 + BISECTIONS


def next_probe(state):
    """Injections (A) for the next cycle, or None when the search is done."""
    cycle = len(state["log"])
    centres, reach = np.array(state["centres"]), state["reach"]
    if cycle < WARM_UP:
        probe = centres
    elif cycle == WARM_UP:
        probe = centres - reach
    elif cycle == WARM_UP + 1:
        probe = centres + reach
    elif cycle < cycles():
        probe = (np.array(state["lower"]) + np.array(state["upper"])) / 2
    else:
        state["pending"] = None
        return None
    state["pending"] = probe.tolist()
    return state["pending"]


def record(state, bits):
    """Enter the pending probe's decisions, one bit a comparator."""
    if state["pending"] is None:
        raise ValueError("no probe is pending")
    bits = [int(bit) for bit in bits]
    if len(bits) != len(state["centres"]) or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected {len(state['centres'])} decisions of 0 or 1, got {bits}")
    probe = list(state["pending"])
    cycle = len(state["log"])
    state["log"].append([list(probe), bits])
    state["pending"] = None

    if cycle == WARM_UP:
        state["lower"] = probe
        state["low_bits"] = bits
        state["lower_cycle"] = [cycle] * len(bits)
    elif cycle == WARM_UP + 1:
        stuck = [k for k, (low, high) in enumerate(zip(state["low_bits"], bits)) if low == high]
        if stuck:
            raise ValueError(f"comparators {stuck} decided alike at both ends of the reach: "
                             "their offset lies beyond it")
        state["upper"] = probe
        state["polarity"] = [1 if bit else -1 for bit in bits]
        state["upper_cycle"] = [cycle] * len(bits)
    elif cycle > WARM_UP + 1:
        for k, bit in enumerate(bits):
            if bit == state["low_bits"][k]:
                state["lower"][k] = probe[k]
                state["lower_cycle"][k] = cycle
            else:
                state["upper"][k] = probe[k]
                state["upper_cycle"][k] = cycle


def thresholds(state, currents):
    """Trip current of every comparator (A) and its polarity.

    currents[cycle][k] is comparator k's input current measured just before
    the edge of that cycle. The trip is the current, on a line fitted to the
    searched probes, at the midpoint of the last probes on either side.
    Polarity +1 means the bit is 1 above it.
    """
    if state.get("polarity") is None or len(state["log"]) < cycles():
        raise ValueError(f"the search ran {len(state['log'])} of {cycles()} cycles")
    currents = np.asarray(currents, dtype=float)
    if currents.shape[0] < cycles() or currents.shape[1] != len(state["centres"]):
        raise ValueError(f"expected currents of {cycles()} cycles by {len(state['centres'])} comparators, "
                         f"got shape {currents.shape}")
    # The last bracket is a few tens of nA wide, less than the input
    # current's cycle-to-cycle settling error, so the two currents at its
    # ends can come out in either order. The trip injection is therefore
    # mapped through a straight line fitted to every probe after warm-up.
    probes = np.array([probe for probe, _ in state["log"]], dtype=float)
    searched = slice(WARM_UP, cycles())
    trips = []
    for k in range(len(state["centres"])):
        slope, offset = np.polyfit(probes[searched, k], currents[searched, k], 1)
        if not slope > 0:
            raise ValueError(f"comparator {k}: the measured input current does not follow the injection")
        trips.append(float(slope * (state["lower"][k] + state["upper"][k]) / 2 + offset))
    return trips, list(state["polarity"])
