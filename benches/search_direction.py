#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search_direction.py: trips searched after a jump from above and below
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import adc  # noqa: E402
from gibfold import search  # noqa: E402
from gibfold.ramp import crossing_level  # noqa: E402
from gibfold.transitions import ideal_level  # noqa: E402

# Each probe follows a cycle parked this far above or below it, so that
# every read comes after a move of that size.
JUMP_LSB    = 6.0
COMPARATORS = [2, 5]
DIRECTIONS  = ["above", "below"]


def start(folder):
    curves = adc.ramp_curves(folder, copies=True)
    predictions = {k: crossing_level(adc.GRID, curves[:, k], 0.0, ideal_level(adc.SEARCHED[k])) for k in COMPARATORS}
    rising = {k: adc.rising(adc.SEARCHED[k]) for k in COMPARATORS}
    return {"phase": 0, "cycle": 0, "stage": "read", "predictions": predictions, "rising": rising,
            "search": search.start(predictions, rising), "found": {}}


def take_step(folder, vdd):
    """Each probe takes a parked cycle, a held cycle as the adc search would after
    such a move, and the read; only the read is recorded."""
    path = folder / "direction.json"
    if path.exists():
        state = json.loads(path.read_text())
        bits, undecided = adc.read_decision(folder / "decision.txt", state["read"], vdd, state["cycle"])
        if state["stage"] == "read":
            comparator = state["search"]["pending"][0]
            if undecided[comparator]:
                raise ValueError(f"cycle {state['cycle']}: comparator {comparator} undecided at the read")
            search.record(state["search"], int(bits[comparator]))
        state["cycle"] += 1
    else:
        state = start(folder)

    level = None
    if state["stage"] in ("park", "hold"):
        level = state["search"]["pending"][1]
        state["stage"] = "read" if state["stage"] == "hold" or JUMP_LSB <= adc.HOLD_MOVE_LSB else "hold"
    else:
        probe = search.next_probe(state["search"])
        while probe is None and state["phase"] < len(DIRECTIONS):
            found, failed = search.results(state["search"])
            if failed:
                raise ValueError(f"{DIRECTIONS[state['phase']]}: no trip found for comparators {failed}")
            state["found"][DIRECTIONS[state["phase"]]] = {str(k): level for k, level in found.items()}
            state["phase"] += 1
            if state["phase"] < len(DIRECTIONS):
                state["search"] = search.start({int(k): v for k, v in state["predictions"].items()},
                                               {int(k): v for k, v in state["rising"].items()})
                probe = search.next_probe(state["search"])
        if probe is not None:
            sign = 1 if DIRECTIONS[state["phase"]] == "above" else -1
            level = probe[1] + sign * JUMP_LSB
            state["stage"] = "park"

    state["read"] = adc.read_time(state["cycle"])
    path.write_text(json.dumps(state))
    if level is None:
        commands = ["let searching = 0"]
    else:
        commands = [f"alter vlevel dc = {level:.6f}", "let searching = 1", f"let tnext = {state['read']:.12g}"]
    (folder / "search.cmd").write_text("*ng_script\n" + "\n".join(commands) + "\n")


def step(folder, vdd):
    try:
        take_step(folder, vdd)
    except (OSError, ValueError, KeyError) as error:
        (folder / adc.SEARCH_ERROR).write_text(f"{error}\n")
        (folder / "search.cmd").write_text("*ng_script\nlet searching = 0\n")
        sys.exit(f"search_direction: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=Path, help="take one step in this folder")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.step:
        step(args.step, vdd)
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "search_direction")).resolve() / "search"
    header, netlist = adc.prepare()
    deck = adc.search_deck(folder, header, netlist, vdd)
    deck = deck.replace(f"{Path(adc.__file__).resolve()} --search", f"{Path(__file__).resolve()} --step")
    cpu = adc.simulate(folder, deck, ["ramp.txt", "direction.json"], adc.SEARCH_ERROR)
    state = json.loads((folder / "direction.json").read_text())
    if set(state["found"]) != set(DIRECTIONS):
        sys.exit(f"search_direction: the run ended after {state['cycle']} cycles with {sorted(state['found'])}")
    for k in COMPARATORS:
        above, below = state["found"]["above"][str(k)], state["found"]["below"][str(k)]
        print(f"comparator {k}: predicted {state['predictions'][str(k)]:.3f} LSB, "
              f"from above {above:.3f} LSB, from below {below:.3f} LSB, difference {above - below:+.3f} LSB")
    print(f"cycles {state['cycle']}, CPU minutes {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
