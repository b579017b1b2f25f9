# ---------------------------------------------------------------------------
# test_adc_bench.py: the adc bench's readers on made-up records
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc  # noqa: E402

VDD = 1.8
FINE_DELAY = 0.9e-9
COARSE_DELAY = 0.4e-9


def level_at(time):
    knots = np.array(adc.KNOTS)
    return np.interp(time, knots[:, 0], knots[:, 1])


def write_table(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, header=" ".join(names), comments="")


def write_ramp(folder, shifts, delay_lsb=0.3, copy_shifts=None):
    """Folded input-node voltages that lag the input by delay_lsb on each pass.

    The copy currents cross where the input nodes do, moved by copy_shifts[k] LSB.
    """
    copy_shifts = copy_shifts or {}
    time = np.arange(0, adc.RAMP_END + 1e-12, 0.25e-9)
    level = level_at(time)
    lag = level - level_at(time - delay_lsb / adc.RAMP_RATE)
    columns = {"inp": adc.VCM + level * adc.LSB / 2, "inn": adc.VCM - level * adc.LSB / 2}
    for k in range(16):
        signal = 0.003 * np.sin(np.pi * (level - lag - (k - 30) - shifts.get(k, 0.0)) / 16)
        columns[f"xadc.s{k}p"] = 1.0 + signal / 2
        columns[f"xadc.s{k}n"] = 1.0 - signal / 2
    for name, delay, offset in (("xslice6.xcomp", FINE_DELAY, 0.3), ("xmsbhi", COARSE_DELAY, -0.2)):
        late = level_at(time - delay) - adc.SKEW_LEVEL - offset
        columns[f"xadc.{name}.latchp"] = 0.1 + 1e-3 * late
        columns[f"xadc.{name}.latchn"] = 0.1 - 1e-3 * late
    for k in range(16):
        shift = shifts.get(k, 0.0) + copy_shifts.get(k, 0.0)
        current = 20e-6 * np.sin(np.pi * (level - lag - (k - 30) - shift) / 16)
        columns[adc.COPY_CURRENTS[2 * k]] = -50e-6 - current / 2
        columns[adc.COPY_CURRENTS[2 * k + 1]] = -50e-6 + current / 2
    write_table(folder / "ramp.txt", time, columns)


def test_ramp_search_and_trim_recover_known_offsets(tmp_path):
    # Comparator 5 sits 0.4 LSB high in the front end and trips 0.3 LSB higher again
    shifts = {5: 0.4}
    own = {k: 0.0 for k in range(16)}
    own[5] = 0.3
    own[11] = -0.45
    write_ramp(tmp_path, shifts, copy_shifts={5: 0.3})

    adc.search_step(tmp_path, VDD)
    state = json.loads((tmp_path / "search.json").read_text())
    assert state["comparators"]["5"]["prediction"] == pytest.approx(adc.ideal_level(adc.SEARCHED[5]) + 0.7, abs=0.02)
    reads, decisions = [], []
    for _ in range(adc.SEARCH_CYCLES):
        state = json.loads((tmp_path / "search.json").read_text())
        if state["pending"] is None:
            break
        comparator, level = state["pending"]
        transition = adc.SEARCHED[comparator]
        trip = adc.ideal_level(transition) + shifts.get(comparator, 0.0) + own[comparator] * (
            1 if adc.rising(transition) else -1)
        bits = np.zeros(16, dtype=int)
        bits[comparator] = int((level > trip) == adc.rising(transition))
        reads.append(state["read"])
        decisions.append(bits)
        (tmp_path / "decision.txt").write_text(f"{state['read']:.9g} " + " ".join(str(VDD * b) for b in bits))
        adc.search_step(tmp_path, VDD)
    assert (tmp_path / "search.cmd").read_text().endswith("let searching = 0\n")

    # The run's own record of the decisions
    time = np.sort(np.concatenate([np.array(reads) - 1.5e-9, np.array(reads) + 1.5e-9]))
    bits = np.repeat(np.array(decisions), 2, axis=0) * VDD
    columns = {"inp": np.full(time.size, adc.VCM), "inn": np.full(time.size, adc.VCM)}
    columns |= {f"c{k}": bits[:, k] for k in range(16)}
    write_table(tmp_path / "search.txt", time, columns)

    found, failed, cycles = adc.search_levels(tmp_path, VDD)
    assert failed == [] and cycles < 100
    # Every move of more than HOLD_MOVE_LSB is followed by a discarded cycle
    state = json.loads((tmp_path / "search.json").read_text())
    levels = [level for _, level, _ in state["log"]]
    jumps = sum(abs(b - a) > adc.HOLD_MOVE_LSB for a, b in zip(levels, levels[1:]))
    assert len(state["reads"]) == len(levels) and cycles == len(levels) + jumps
    curves = adc.ramp_curves(tmp_path)
    codes, untrimmed, residual, trips, missing = adc.trim_codes(curves, found)
    assert missing == [] and len(trips) == 65
    for transition in adc.crossings_of(5):
        expected = 0.4 + 0.3 if adc.rising(transition) else 0.4 - 0.3
        assert trips[transition] - adc.ideal_level(transition) == pytest.approx(expected, abs=0.03)
    # A comparator offset moves crossings of opposite slope in opposite directions
    signs = {t: np.sign(trips[t] - adc.ideal_level(t)) for t in adc.crossings_of(11) if t >= 1}
    assert sorted(signs.values()) == [-1, -1, 1, 1]
    assert untrimmed == pytest.approx(0.7, abs=0.03)
    assert codes[0] == adc.START_CODE and codes[5] != adc.START_CODE


def test_skew_of_known_latch_delays(tmp_path):
    write_ramp(tmp_path, {})
    assert adc.skew_ns(tmp_path) == pytest.approx((FINE_DELAY - COARSE_DELAY) * 1e9, abs=0.01)


def test_cut_ramp_fails(tmp_path):
    write_ramp(tmp_path, {})
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "ramp.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="ends at"):
        adc.ramp_curves(tmp_path)
    with pytest.raises(ValueError, match="ends at"):
        adc.skew_ns(tmp_path)


def test_decision_file_is_checked(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text("1e-06 " + " ".join(["1.8"] * 15 + ["0"]))
    bits, undecided = adc.read_decision(path, 1e-6, VDD, 4)
    assert bits.tolist() == [1] * 15 + [0] and not undecided.any()
    with pytest.raises(ValueError, match="cycle 4: the transient stopped at 1e-06 s, where the read was due at 1.01e-06 s"):
        adc.read_decision(path, 1.01e-6, VDD, 4)
    path.write_text("1e-06 " + " ".join(["1.8"] * 15 + ["0.9"]))
    assert adc.read_decision(path, 1e-6, VDD, 4)[1].tolist() == [False] * 15 + [True]
    path.write_text("1e-06 1.8 0")
    with pytest.raises(ValueError, match="16 bits"):
        adc.read_decision(path, 1e-6, VDD, 4)


def test_a_missed_stop_ends_the_search_by_name(tmp_path):
    write_ramp(tmp_path, {})
    adc.search_step(tmp_path, VDD)
    state = json.loads((tmp_path / "search.json").read_text())
    (tmp_path / "decision.txt").write_text("3.172e-06 " + " ".join(["0"] * 16))
    with pytest.raises(SystemExit, match="cycle 0: the transient stopped at 3.172e-06 s"):
        adc.search_step(tmp_path, VDD)
    assert f"{state['read']:.6g} s" in (tmp_path / adc.SEARCH_ERROR).read_text()
    assert (tmp_path / "search.cmd").read_text().endswith("let searching = 0\n")


def test_an_undecided_probe_is_read_again_and_the_next_level_held(tmp_path):
    write_ramp(tmp_path, {})
    adc.search_step(tmp_path, VDD)
    state = json.loads((tmp_path / "search.json").read_text())
    comparator, read = state["pending"][0], state["read"]
    levels = ["0"] * 16
    levels[comparator] = "0.9"
    (tmp_path / "decision.txt").write_text(f"{read:.9g} " + " ".join(levels))
    adc.search_step(tmp_path, VDD)
    state = json.loads((tmp_path / "search.json").read_text())
    assert state["late"] and state["cycle"] == 0 and state["read"] == pytest.approx(read + adc.LATE_READ, abs=1e-15)
    assert "alter" not in (tmp_path / "search.cmd").read_text()
    # Decided at the second read: recorded there, and the next probe is held
    (tmp_path / "decision.txt").write_text(f"{state['read']:.9g} " + " ".join(["0"] * 16))
    adc.search_step(tmp_path, VDD)
    state = json.loads((tmp_path / "search.json").read_text())
    assert state["reads"] == [[0, pytest.approx(read + adc.LATE_READ, abs=1e-15)]]
    assert state["held"] and state["cycle"] == 1 and not state["late"]
    # Undecided twice in a row fails the search by name
    state_path = tmp_path / "search.json"
    state["held"] = False
    state_path.write_text(json.dumps(state))
    comparator = state["pending"][0]
    levels = ["0"] * 16
    levels[comparator] = "0.9"
    (tmp_path / "decision.txt").write_text(f"{state['read']:.9g} " + " ".join(levels))
    adc.search_step(tmp_path, VDD)
    state = json.loads(state_path.read_text())
    (tmp_path / "decision.txt").write_text(f"{state['read']:.9g} " + " ".join(levels))
    with pytest.raises(SystemExit, match=f"cycle 1: comparator {comparator} still undecided"):
        adc.search_step(tmp_path, VDD)


def test_every_read_is_a_forced_time_point():
    reads = [adc.read_time(cycle) for cycle in range(adc.SEARCH_CYCLES)]
    assert set(reads) <= set(adc.search_marks(False))
    marks = np.array(adc.search_marks(True))
    assert set(reads) <= set(marks) and np.all(np.diff(marks) > 0)
    # The reference forces 10 ps points from just before each edge through its read
    edge = adc.FIRST_EDGE + 7 * adc.PERIOD
    inside = marks[(marks > edge - 40e-12) & (marks < edge + adc.READ_DELAY)]
    assert np.max(np.diff(inside)) <= adc.REFERENCE_STEP * 1.001


def test_search_log_must_match_the_record(tmp_path):
    state = {"pending": None, "log": [[3, 0.5, 1]], "reads": [[0, adc.read_time(0)]], "cycle": 1, "comparators": {}}
    (tmp_path / "search.json").write_text(json.dumps(state))
    read = adc.read_time(0)
    time = np.array([0, read - 1e-9, read + 1e-9])
    columns = {"inp": np.zeros(3), "inn": np.zeros(3)} | {f"c{k}": np.zeros(3) for k in range(16)}
    write_table(tmp_path / "search.txt", time, columns)
    with pytest.raises(ValueError, match="record holds 0"):
        adc.search_levels(tmp_path, VDD)
    write_table(tmp_path / "search.txt", time[:2], {name: column[:2] for name, column in columns.items()})
    with pytest.raises(ValueError, match="ends at"):
        adc.search_levels(tmp_path, VDD)


def write_sine(folder, codes, cut=0.0):
    """A dump in which each code settles 5 ns before its read instant and the clock runs on."""
    reads = adc.SINE_FIRST_EDGE + (adc.FIRST_SAMPLE + adc.ENCODER_DELAY + np.arange(adc.SAMPLES)) * adc.PERIOD
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {chr(33 + n)} {name} $end" for n, name in enumerate(["dclk", *adc.CODE_BITS])]
    lines += ["$enddefinitions $end", "#0", "0!"] + [f"0{chr(34 + n)}" for n in range(6)]
    stop = reads[-1] + 10e-9 - cut
    for read, code in zip(reads, codes):
        if read - 5e-9 > stop:
            break
        lines.append(f"#{round((read - 5e-9) * 1e12)}")
        lines += [f"{(code >> (5 - n)) & 1}{chr(34 + n)}" for n in range(6)]
        lines += [f"#{round((read + 1e-9) * 1e12)}", "1!", f"#{round((read + 4e-9) * 1e12)}", "0!"]
    (folder / "codes.vcd").write_text("\n".join(lines) + "\n")


def test_sine_codes_in_order(tmp_path):
    codes = (np.arange(64) * 5 + 3) % 64
    write_sine(tmp_path, codes)
    assert adc.sine_codes(tmp_path).tolist() == codes.tolist()


def test_cut_sine_fails(tmp_path):
    write_sine(tmp_path, np.arange(64), cut=300e-9)
    with pytest.raises(ValueError, match="ends before"):
        adc.sine_codes(tmp_path)


def test_power_of_known_supplies(tmp_path):
    start, stop = adc.sine_window()
    time = np.linspace(0, stop + 1e-9, 2001)
    columns = {"vdd": np.full(time.size, 1.8), "vrefp": np.full(time.size, 1.5), "vrefn": np.full(time.size, 1.0),
               "vdd#branch": np.full(time.size, -10e-3), "vrefp#branch": np.full(time.size, -1e-3),
               "vrefn#branch": np.full(time.size, 1e-3)}
    write_table(tmp_path / "power.txt", time, columns)
    assert adc.power_mw(tmp_path) == pytest.approx(18 + 1.5 - 1.0, rel=1e-9)
    write_table(tmp_path / "power.txt", time[:1000], {name: column[:1000] for name, column in columns.items()})
    with pytest.raises(ValueError, match="ends at"):
        adc.power_mw(tmp_path)


@pytest.mark.parametrize("larger", ["search", "sine"])
def test_identity_takes_the_largest_difference_at_zero(tmp_path, larger):
    for name in ("search", "sine"):
        (tmp_path / name).mkdir()
        values = np.full((2, len(adc.IDENTITY_NODES)), 0.7)
        if name == larger:
            values[0, 3] += 2e-6
        else:
            values[0, 30] -= 0.5e-6
        values[1] += 0.1
        write_table(tmp_path / name / "identity.txt", np.array([0.0, 1e-9]),
                    dict(zip(adc.IDENTITY_NODES, values.T)))
    assert adc.mismatch_identity_uv(tmp_path) == pytest.approx(2.0, abs=1e-6)


def test_identity_needs_the_operating_point(tmp_path):
    write_table(tmp_path / "identity.txt", np.array([1e-12, 1e-9]),
                {name: np.zeros(2) for name in adc.IDENTITY_NODES})
    with pytest.raises(ValueError, match="starts at"):
        adc.operating_point(tmp_path / "identity.txt")


def test_both_decks_hold_the_same_elements_in_order(tmp_path):
    codes = [(5 * k) % 32 for k in range(16)]
    search_lines = adc.search_deck(tmp_path, Path("h.spice"), Path("n.spice"), VDD).splitlines()
    sine_lines = adc.sine_deck(tmp_path, Path("h.spice"), Path("n.spice"), VDD, codes).splitlines()
    search_part = search_lines[1: search_lines.index(".control")]
    sine_part = sine_lines[1: sine_lines.index(".control")]
    search_part = [line for line in search_part if line.strip() and not line.startswith("*")]
    analog = [line for line in sine_part if line.strip() and not line.lower().startswith(("*", ".model", "a", "+"))]
    assert [line.split()[0] for line in search_part] == [line.split()[0] for line in analog]
    differing = [a for a, b in zip(search_part, analog) if a != b]
    assert differing and all(line.startswith("v") for line in differing)
    # Every trim pin starts at code 16 in both, and the sine's ends at its code
    assert "vtrim0 trim0 0 PWL(0 0.0 1e-09 0.0 1.1e-09 0.0)" in search_part
    assert "vtrim5 trim5 0 PWL(0 0.0 1e-09 0.0 1.1e-09 1.8)" in sine_part
