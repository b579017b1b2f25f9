# ---------------------------------------------------------------------------
# tests/test_model_bench.py: the model bench's deck, search and fit
# ---------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from gibfold import offsets
from gibfold.decode import decode
from gibfold.sndr import sndr_db
from gibfold.transitions import fine_pattern, ideal_codes, ideal_comparators
from gibfold.trim import crossings_of

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

VDD = 1.8


def test_deck_holds_every_slice_and_wire_load(tmp_path):
    deck = model.block_deck(tmp_path, Path("header.spice"), Path("cells.spice"), VDD)
    assert deck.splitlines()[0].startswith("model:")
    for k in range(16):
        assert f"xcomp{k} vdd 0 s{k}p s{k}n clk_buf c{k} cb{k} vbc gibfold_comparator" in deck
        assert f"iinj{k} n{k}p n{k}n dc 0" in deck
        assert f"cwinp_{k} s{k}p 0 3f" in deck
    assert "cwclk clk_buf 0 118.5f" in deck
    assert "cwc15 c15 0 51f" in deck
    assert deck.count("gibfold_trimdac") == 18


def test_clocked_run_holds_trtol_one():
    # The deck has no XSPICE device, so ngspice would keep its default trtol of 7
    deck = model.block_deck(Path("blocks"), Path("header.spice"), Path("cells.spice"), VDD, own_codes=True)
    netlist = deck.split(".control")[0].splitlines()
    assert ".option trtol=1" in netlist
    assert not [line for line in netlist if line.lower().startswith("a")]


def test_skew_passes_lie_before_the_search():
    up, down = model.WINDOWS["skew_up"], model.WINDOWS["skew_down"]
    assert up[1] <= down[0] + 1e-15 and down[1] < model.RAMP_END < model.FIRST_EDGE
    assert model.KNOTS[-1][1] == model.SEARCH_LEVEL


def write_code_sweep(folder, base):
    """A code sweep whose comparator input currents at the start code are `base`."""
    names = model.CORE + model.TOTAL
    rows = []
    for code in range(32):
        core = np.zeros(2 * 16)
        total = np.zeros(2 * 16)
        total[0::2] = np.asarray(base) + (code - 16) * 1e-6
        rows.append([code, *core, *total])
    np.savetxt(folder / "codes.txt", np.array(rows), header=" v-sweep " + " ".join(names), comments="")


def write_fold_sweep(folder):
    """A fold sweep whose currents are positive where the ideal bit is 1."""
    levels = np.arange(-35.0, 35.0 + 1e-9, 0.05)
    bits = fine_pattern(ideal_codes(levels))
    core = np.zeros((levels.size, 2 * 16))
    core[:, 0::2] = np.where(bits == 1, 1e-6, -1e-6)
    np.savetxt(folder / "sweep.txt", np.column_stack([levels * model.LSB, core]),
               header=" v-sweep " + " ".join(model.CORE), comments="")


def test_search_steps_find_known_trips(tmp_path):
    base = np.linspace(-30e-6, 30e-6, 16)
    trips = np.linspace(-4e-6, 5e-6, 16)
    write_code_sweep(tmp_path, base)
    write_fold_sweep(tmp_path)

    model.search_step(tmp_path, VDD)
    for cycle in range(offsets.cycles()):
        state = json.loads((tmp_path / "search.json").read_text())
        current = base + 2 * np.array(state["pending"])
        bits = (current > trips).astype(int)
        when = model.edge(cycle) + model.READ_DELAY
        (tmp_path / "decision.txt").write_text(f"{when:.12g} " + " ".join(str(VDD * bit) for bit in bits) + "\n")
        model.search_step(tmp_path, VDD)
    assert "let searching = 0" in (tmp_path / "search.cmd").read_text()

    state = json.loads((tmp_path / "search.json").read_text())
    currents = [base + 2 * np.array(probe) for probe, _ in state["log"]]
    found, polarity = offsets.thresholds(state, currents)
    assert found == pytest.approx(trips.tolist(), abs=0.05e-6)
    assert polarity == [1] * 16


def test_late_decision_is_refused(tmp_path):
    (tmp_path / "decision.txt").write_text("1e-6 " + " ".join(["0"] * 16) + "\n")
    with pytest.raises(ValueError, match="expected"):
        model.read_decision(tmp_path / "decision.txt", 2e-6, VDD)
    (tmp_path / "decision.txt").write_text("1e-6 " + " ".join(["0.9"] * 16) + "\n")
    with pytest.raises(ValueError, match="between logic levels"):
        model.read_decision(tmp_path / "decision.txt", 1e-6, VDD)


def test_trim_codes_null_known_offsets():
    # Comparator k sits (k - 8) trim steps off, alternating with the fold
    errors = {}
    for k in range(16):
        for j in crossings_of(k):
            sign = model.TRIM_POLARITY * (-1) ** ((j - 2 - k) // 16 % 2)
            errors[j] = -sign * model.TRIM_STEP_LSB * (k - 8)
    codes = model.trim_codes(errors)
    assert codes == [model.START_CODE + k - 8 for k in range(16)]
    assert model.worst(errors) == pytest.approx(1.6)


def test_sine_is_coherent_at_48_8_mhz():
    frequency = model.SINE_CYCLES / model.SINE_SAMPLES / model.PERIOD
    assert frequency == pytest.approx(48.8e6, abs=0.05e6)
    assert math.gcd(model.SINE_CYCLES, model.SINE_SAMPLES) == 1
    n = np.arange(model.SINE_SAMPLES)
    levels = 32 * 10 ** (-1 / 20) * np.sin(2 * np.pi * model.SINE_CYCLES * n / model.SINE_SAMPLES + 0.1)
    codes = decode(*ideal_comparators(levels))
    assert sndr_db(codes, model.SINE_CYCLES, model.SINE_SAMPLES) == pytest.approx(6.02 * 6 + 1.76 - 1.0, abs=0.3)
