# ---------------------------------------------------------------------------
# gibfold_ladder.py: draws the 68-segment reference ladder
# ---------------------------------------------------------------------------

from sheet import Sheet

SEGMENTS = 68
TAPS = list(range(2, 63, 4)) + [24, 40]


def node(index):
    """Node index n sits at tap n - 2, so VREFN is tap -2 and VREFP is tap 66."""
    if index == 0:
        return "VREFN"
    if index == SEGMENTS:
        return "VREFP"
    return f"T{index - 2}" if index - 2 in TAPS else f"N{index}"


sheet = Sheet()

# Ports
ports = [("i", "VREFP"), ("i", "VREFN"), ("io", "VSS")] + [("o", f"T{tap}") for tap in TAPS]
for row, (kind, net) in enumerate(ports):
    sheet.port(-600, row * 40, kind, net)

# Segments, listed from R[67] down to R[0] as xschem expands a vector instance
upper = ",".join(node(segment + 1) for segment in reversed(range(SEGMENTS)))
lower = ",".join(node(segment) for segment in reversed(range(SEGMENTS)))
sheet.res(0, 0, f"R[{SEGMENTS - 1}:0]", upper, lower, "VSS", 9.6, 2.4,
          note="125 ohm, 7.8125 mV at 62.5 uA; W.L = 23 um2 for matching")

sheet.write("gibfold_ladder", __file__)
