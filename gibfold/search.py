# ---------------------------------------------------------------------------
# gibfold/search.py: interleaved trip-level search, one probe a cycle
# ---------------------------------------------------------------------------

RESOLUTION_LSB = 0.05
FIRST_STEP_LSB = 0.2
REACH_LSB      = 6.5


def start(predictions, rising):
    """Search state for comparators {k: predicted trip level in LSB}.

    rising[k] tells whether comparator k's bit goes to 1 as the input rises
    through its searched crossing. Comparators are probed in a snake order
    of their predicted levels, so the input moves by about 1 LSB a cycle.
    """
    if not predictions:
        raise ValueError("no comparators to search")
    order = sorted(predictions, key=lambda k: predictions[k])
    return {
        "order": [int(k) for k in order],
        "position": 0,
        "direction": 1,
        "pending": None,
        "log": [],
        "comparators": {str(k): {"prediction": float(predictions[k]), "rising": bool(rising[k]),
                                 "below": None, "above": None, "step": FIRST_STEP_LSB,
                                 "failed": False} for k in order},
    }


def finished(entry):
    if entry["failed"]:
        return True
    return (entry["below"] is not None and entry["above"] is not None
            and entry["above"] - entry["below"] <= RESOLUTION_LSB)


def _level(entry):
    if entry["below"] is None and entry["above"] is None:
        return entry["prediction"]
    if entry["above"] is None:
        return entry["below"] + entry["step"]
    if entry["below"] is None:
        return entry["above"] - entry["step"]
    return (entry["below"] + entry["above"]) / 2


def next_probe(state):
    """(comparator, level) for the next cycle, or None when every search has ended."""
    order = state["order"]
    for _ in range(2 * len(order)):
        position = state["position"]
        comparator = order[position]
        step = state["direction"]
        if not 0 <= position + step < len(order):
            state["direction"] = -step
            step = -step
        state["position"] = min(max(position + step, 0), len(order) - 1)

        entry = state["comparators"][str(comparator)]
        if finished(entry):
            continue
        level = _level(entry)
        if abs(level - entry["prediction"]) > REACH_LSB:
            entry["failed"] = True
            continue
        state["pending"] = [comparator, level]
        return comparator, level
    state["pending"] = None
    return None


def record(state, bit):
    """Enter the pending probe's decision (bit 0 or 1 of its comparator)."""
    if state["pending"] is None:
        raise ValueError("no probe is pending")
    if bit not in (0, 1):
        raise ValueError(f"a decision must be 0 or 1, got {bit}")
    comparator, level = state["pending"]
    entry = state["comparators"][str(comparator)]
    expanding = (entry["below"] is None) != (entry["above"] is None)
    if bool(bit) == entry["rising"]:
        entry["above"] = level
        if entry["below"] is not None and entry["below"] >= level:
            entry["below"] = None
    else:
        entry["below"] = level
        if entry["above"] is not None and entry["above"] <= level:
            entry["above"] = None
    if expanding and (entry["below"] is None) != (entry["above"] is None):
        entry["step"] *= 2
    state["log"].append([comparator, level, bit])
    state["pending"] = None


def results(state):
    """{comparator: trip level} of the searches that closed, and the comparators that failed."""
    found, failed = {}, []
    for key, entry in state["comparators"].items():
        if finished(entry) and not entry["failed"]:
            found[int(key)] = (entry["below"] + entry["above"]) / 2
        else:
            failed.append(int(key))
    return found, sorted(failed)
