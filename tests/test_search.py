# ---------------------------------------------------------------------------
# test_search.py: interleaved trip-level search against known comparators
# ---------------------------------------------------------------------------

import pytest

from gibfold import search


def run(true_levels, rising, predictions=None):
    predictions = predictions or {k: round(level) for k, level in true_levels.items()}
    state = search.start(predictions, rising)
    cycles = 0
    while (probe := search.next_probe(state)) is not None:
        comparator, level = probe
        above = level > true_levels[comparator]
        search.record(state, int(above == rising[comparator]))
        cycles += 1
        assert cycles < 500
    return state, cycles


def test_finds_offsets_of_both_signs_and_slopes():
    true_levels = {0: -7.83, 1: -6.31, 2: -4.61, 3: -5.07}
    rising = {0: True, 1: False, 2: True, 3: False}
    state, cycles = run(true_levels, rising)
    found, failed = search.results(state)
    assert failed == []
    for k, level in true_levels.items():
        assert found[k] == pytest.approx(level, abs=search.RESOLUTION_LSB / 2)
    assert cycles <= 4 * 8


def test_a_wrong_slope_sign_is_not_found():
    # With the slope taken the wrong way round, the search runs away and must fail
    state, _ = run({0: 0.3}, {0: True}, predictions={0: 0.0})
    found, _ = search.results(state)
    assert found[0] == pytest.approx(0.3, abs=0.025)
    state = search.start({0: 0.0}, {0: False})
    while (probe := search.next_probe(state)) is not None:
        search.record(state, int(probe[1] > 0.3))
    found, failed = search.results(state)
    assert failed == [0] and found == {}


def test_probes_alternate_between_neighbours():
    state = search.start({5: 1.0, 2: -2.0, 9: 3.0}, {5: True, 2: True, 9: True})
    order = [search.next_probe(state)[0] for _ in range(1)]
    search.record(state, 1)
    order += [search.next_probe(state)[0]]
    search.record(state, 1)
    order += [search.next_probe(state)[0]]
    assert order == [2, 5, 9]


def test_record_without_a_probe_or_with_a_bad_bit_fails():
    state = search.start({0: 0.0}, {0: True})
    with pytest.raises(ValueError, match="pending"):
        search.record(state, 1)
    search.next_probe(state)
    with pytest.raises(ValueError, match="0 or 1"):
        search.record(state, 2)


def test_no_comparators_fails():
    with pytest.raises(ValueError):
        search.start({}, {})
