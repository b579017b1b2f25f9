# ---------------------------------------------------------------------------
# gibfold/vcd.py: one-bit signals from ngspice's eprvcd dumps
# ---------------------------------------------------------------------------

import numpy as np

SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """{name: (times in s, values)} of the one-bit wires in a VCD file.

    Values are 0, 1 or -1 for x and z. A file without a timescale, a
    definition block or a known identifier raises ValueError.
    """
    tokens = open(path).read().split()
    scale, wires, index = None, {}, 0
    while index < len(tokens) and tokens[index] != "$enddefinitions":
        token = tokens[index]
        if token == "$timescale":
            text = ""
            index += 1
            while tokens[index] != "$end":
                text += tokens[index]
                index += 1
            number = "".join(ch for ch in text if ch.isdigit())
            unit = text[len(number):]
            if not number or unit not in SCALES:
                raise ValueError(f"{path}: unreadable timescale {text!r}")
            scale = int(number) * SCALES[unit]
        elif token == "$var":
            if index + 5 >= len(tokens) or tokens[index + 2] != "1":
                raise ValueError(f"{path}: only one-bit wires are read")
            wires[tokens[index + 3]] = tokens[index + 4]
            index += 5
        index += 1
    if scale is None or index >= len(tokens):
        raise ValueError(f"{path}: no timescale or no end of definitions")

    changes = {name: ([], []) for name in wires.values()}
    now = None
    for token in tokens[index + 2:]:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                stamp = int(token[1:]) * scale
            except ValueError:
                raise ValueError(f"{path}: unreadable time {token!r}") from None
            if now is not None and stamp < now:
                raise ValueError(f"{path}: time runs backwards at {token}")
            now = stamp
            continue
        value, identifier = token[0], token[1:]
        if identifier not in wires or value not in "01xXzZ":
            raise ValueError(f"{path}: unreadable change {token!r}")
        times, values = changes[wires[identifier]]
        times.append(0.0 if now is None else now)
        values.append(int(value) if value in "01" else -1)
    return {name: (np.array(times), np.array(values, dtype=int)) for name, (times, values) in changes.items()}


def values_at(signal, when):
    """Value of one signal at each instant, from its last change at or before it."""
    times, values = signal
    when = np.atleast_1d(np.asarray(when, dtype=float))
    index = np.searchsorted(times, when, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an instant lies before the signal's first value")
    return values[index]


def word_at(signals, names, when, clock):
    """Unsigned words (names from the most significant bit down) at each instant.

    The dump must show a clock change after the last instant, so that a cut
    run cannot pass for a held word, and no bit may be unknown.
    """
    for name in [*names, clock]:
        if name not in signals:
            raise ValueError(f"the dump holds no signal {name}")
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if signals[clock][0].size == 0 or signals[clock][0][-1] <= when.max():
        raise ValueError(f"the dump ends before {when.max():.4g} s")
    word = np.zeros(when.size, dtype=int)
    for name in names:
        bit = values_at(signals[name], when)
        if np.any(bit < 0):
            raise ValueError(f"{name} is unknown at a read instant")
        word = 2 * word + bit
    return word
