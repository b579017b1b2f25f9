# ---------------------------------------------------------------------------
# gibfold/offsets.py: comparator current offsets by parallel bisection
# ---------------------------------------------------------------------------

import numpy as np

BISECTIONS  = 10


def start(centres, reach, polarity):
    """Search state for comparators whose input current is centred by an
    injection of centres[k] (A) and searched over +/- reach (A). Polarity +1
    means that comparator k decides 1 above its trip."""
    centres = [float(value) for value in centres]
    if not centres or not all(np.isfinite(centres)):
        raise ValueError("centres must be finite injections, one a comparator")
    if not reach > 0:
        raise ValueError(f"reach must be a positive current, got {reach}")
    polarity = [int(sign) for sign in polarity]
    if len(polarity) != len(centres) or any(sign not in (1, -1) for sign in polarity):
        raise ValueError(f"expected a polarity of +1 or -1 for each of {len(centres)} comparators, got {polarity}")
    return {"centres": centres, "reach": float(reach), "polarity": polarity, "log": [], "pending": None,
            "lower": [value - reach for value in centres], "upper": [value + reach for value in centres],
            "lower_moved": [False] * len(centres), "upper_moved": [False] * len(centres)}


def cycles():
    return BISECTIONS


def next_probe(state):
    """Injections (A) for the next cycle, or None when the search is done."""
    if len(state["log"]) >= cycles():
        state["pending"] = None
        return None
    state["pending"] = ((np.array(state["lower"]) + np.array(state["upper"])) / 2).tolist()
    return state["pending"]


def record(state, bits):
    """Enter the pending probe's decisions, one bit a comparator."""
    if state["pending"] is None:
        raise ValueError("no probe is pending")
    bits = [int(bit) for bit in bits]
    if len(bits) != len(state["centres"]) or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected {len(state['centres'])} decisions of 0 or 1, got {bits}")
    probe = list(state["pending"])
    state["log"].append([list(probe), bits])
    state["pending"] = None

    for k, bit in enumerate(bits):
        if (bit == 1) == (state["polarity"][k] > 0):
            state["upper"][k] = probe[k]
            state["upper_moved"][k] = True
        else:
            state["lower"][k] = probe[k]
            state["lower_moved"][k] = True


def thresholds(state, currents):
    """Trip current of every comparator (A) and its polarity.

    currents[cycle][k] is comparator k's input current measured just before
    the edge of that cycle. The trip is the current, on a line fitted to the
    searched probes, at the midpoint of the last probes on either side.
    """
    if len(state["log"]) < cycles():
        raise ValueError(f"the search ran {len(state['log'])} of {cycles()} cycles")
    # The ends of the reach are never probed. A comparator that decided alike
    # in every cycle, its offset beyond the reach or its polarity wrong,
    # leaves one end of its bracket where it started.
    stuck = [k for k in range(len(state["centres"])) if not (state["lower_moved"][k] and state["upper_moved"][k])]
    if stuck:
        raise ValueError(f"comparators {stuck} decided alike in every cycle: their offset lies beyond "
                         "the reach, or they decide with the other polarity")
    currents = np.asarray(currents, dtype=float)
    if currents.shape[0] < cycles() or currents.shape[1] != len(state["centres"]):
        raise ValueError(f"expected currents of {cycles()} cycles by {len(state['centres'])} comparators, "
                         f"got shape {currents.shape}")
    # The last bracket is a few tens of nA wide, less than the input
    # current's cycle-to-cycle settling error, so the two currents at its
    # ends can come out in either order. The trip injection is therefore
    # mapped through a straight line fitted to every probe.
    probes = np.array([probe for probe, _ in state["log"]], dtype=float)
    trips = []
    for k in range(len(state["centres"])):
        slope, offset = np.polyfit(probes[:cycles(), k], currents[:cycles(), k], 1)
        if not slope > 0:
            raise ValueError(f"comparator {k}: the measured input current does not follow the injection")
        trips.append(float(slope * (state["lower"][k] + state["upper"][k]) / 2 + offset))
    return trips, list(state["polarity"])
