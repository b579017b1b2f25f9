# ---------------------------------------------------------------------------
# gibfold_preamp.py: draws the two-pair resistively loaded preamplifier
# ---------------------------------------------------------------------------

from sheet import Sheet

sheet = Sheet()

# Ports
for row, (kind, net) in enumerate([("io", "VDD"), ("io", "VSS"), ("i", "INP"), ("i", "INN"), ("i", "REFP"),
                                   ("i", "REFN"), ("o", "OUTP"), ("o", "OUTN"), ("i", "VBN")]):
    sheet.port(-600, row * 40, kind, net)

# Loads
sheet.res(0, -200, "R1", "VDD", "OUTP", "VSS", 2, 23.6, note="4.3 kohm: gain about 3.75 at 140 uA a pair, drop 0.6 V")
sheet.res(300, -200, "R2", "VDD", "OUTN", "VSS", 2, 23.6, note="same as R1, W = 2 for matching")

# Input pairs
pair = "W.L = 40 um2 for 0.03 LSB offset, overdrive 0.15 V"
sheet.mos(0, 0, "nfet_01v8", "M1", "OUTN", "INP", "TAIL1", "VSS", 33, 1.2, note=pair)
sheet.mos(300, 0, "nfet_01v8", "M2", "OUTP", "REFP", "TAIL1", "VSS", 33, 1.2)
sheet.mos(600, 0, "nfet_01v8", "M3", "OUTP", "INN", "TAIL2", "VSS", 33, 1.2)
sheet.mos(900, 0, "nfet_01v8", "M4", "OUTN", "REFN", "TAIL2", "VSS", 33, 1.2)

# Tails
tail = "140 uA, overdrive near 0.13 V: saturated with the lowest tap at 0.965 V"
sheet.mos(300, 200, "nfet_01v8", "M5", "TAIL1", "VBN", "VSS", "VSS", 40, 0.5, note=tail)
sheet.mos(900, 200, "nfet_01v8", "M6", "TAIL2", "VBN", "VSS", "VSS", 40, 0.5)

sheet.write("gibfold_preamp", __file__)
